Wide pfet cascodes slowed the degenerated core's loop
=====================================================

The degeneration of the pfet mirror costs 0.1 V in branch 2, where pcasc must stay above the nfet cascode's
source. pfet cascodes of w=384, l=2 bought it back with a VSG 0.1 V lower, but with all seven on pcasc,
ptat_start gave 45.4 us at tt and 52.7 us at ss against 50 us (signoff sim, schematic). An AC current into pgate
at ss, 0 C, 1.62 V (hand run with signoff's models) gave a loop time constant of 8.4 us, with 362 kOhm at low
frequency, against 5.3 us for the core before the change. Each 5 pF more on pgate or pcasc added 1.7 us.

The cascodes are now w=192, l=1. The shorter device has the same low VSG at a quarter of the gate area, which
brings the time constant to 5.5 us and ptat_start to 41.8 us at ss. The cascodes' share of K's sigma stays at
0.02 %, and the bias outputs' mirror devices keep 0.12 V of VSD at ss, 0 C.
