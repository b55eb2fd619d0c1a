Wide trim plates moved the default word
=======================================

The first K trim string built its fine steps and its coarse segments from w=5.73 plates and the base of the
string from nine R1 units of w=1.41. The wide plates were chosen because their contact heads take a quarter of
the share that they take in a w=1.41 plate of the same resistance, and because a wide plate matches better at the
same resistance. ktrim_steps, run by hand on the schematic, gave steps of 0.0793 to 0.0821 % of K at tt, ss and
ff, but the default word's tap missed the untrimmed R2 by +0.038 % at ss and -0.016 % at ff, against +0.009 % at
tt before the switch resistance was taken out of the base.

The kit's width corner shifts the effective width of every plate by the same 11 nm. That is 0.78 % of a w=1.41
plate and 0.19 % of a w=5.73 plate, so the 64-step segment, which lies in the default word's path, moved by 0.6 %
against the base. At 5.1 % of R2 it moved K by 0.03 % at ss and ff, about 0.15 LSB at the ends of the range, with
the word unchanged.

Every plate of the string now has R1's width. A fine step is four w=1.41 plates of four steps in parallel, and
each coarse segment has four parallel branches. ktrim_steps, run the same way, gives steps of 0.0798 to 0.0800 %
at tt, ss and ff, and the default word's tap lies within 0.004 % of the untrimmed R2 at all three. The remaining
difference at ff is the six conducting switches, whose resistance rises at ff while the plates fall. The narrow
plates match less well, and in 30 mismatch samples at tt the largest step was 0.090 % and the smallest 0.070 %.
