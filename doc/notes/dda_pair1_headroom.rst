DDA pair 1 short of headroom at ff, 70 C, 10 nA
===============================================

At 10 nA and ff, 70 C pair 1's common source sits at 0.59 V while the folded nodes were at 0.42 V, which left the
pair 0.15 to 0.17 V. Its output conductance rose fourfold, the loop gain fell to 58 dB and the gain error rose to
0.23 %. A wider cascode bias diode (w=4) and summing cascodes of l=4 lowered the folded nodes by about 0.1 V, and
dda_sweep then gave 85 dB and 0.03 % there.

Three other changes were tried and dropped. A standard-threshold mirror load had a 4.6 times lower output
conductance but put XN at 0.26 V at ss. An lvt mirror of l=16 was no better than l=8 in the kit's model, and six
degeneration units on the mirror cost 5 dB at ff.
