Longer mirror devices cut K's spread by a third only
====================================================

The core mirror's three devices (both branches and the VPTAT leg) went from w=192, l=8 to w=80, l=20, the longest
length the kit bins, for a lower gm/I, with the pfet cascode string cut from five units to one so that the higher
VSG did not push the cascodes into triode. The kbudget bench at tt, 27 C (schematic) gave the diode device 0.53 %
of K's sigma against 0.80 %, the VPTAT leg 0.31 % against 0.47 % and the other branch 0.22 % against 0.33 %, and
the cascodes' share rose from 0.04 % to 0.07 %. The budget's total was 0.85 % against 1.12 %.

The mirror cannot go further into strong inversion. Branch 1 leaves the mirror device and its cascode 0.23 V
together at ss, 0 C, 1.62 V, and the longer device already sat at its saturation voltage at ff, 70 C, 1.98 V
(VSD 0.140 V against 0.142 V). In strong inversion a threshold offset's share of the current falls only as 1/L at
a fixed current, so the kit's longest device gives no more than the third found here.

The mirror devices were kept at w=192, l=8, and each got four res_high_po units of source degeneration. About
0.11 V across them at tt cuts a threshold offset's share of the current from 17.5 /V to about 6 /V, twice what
the same headroom buys as saturation voltage. "K spread from the PTAT mirror" records the attempts.
