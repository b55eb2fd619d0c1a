Preamplifier gain fell at a low common mode
===========================================

The preamplifier's tail was four 100 kOhm res_high_po units to VSS. At ss and 200 uA the top plates sit near
0.62 V during the last trials, the tail then carried about half its current, and the gain fell to 5.4 against
12.8 at tt. comparator_offset, judged at 0.83 V alone, gave 0.365 mV. Judged at both ends of the common mode
that the converter reaches, with 30 samples at tt, it gave 0.786 mV at 0.62 V and 0.286 mV at 1.02 V against
0.48 mV (signoff sim, schematic).

The tail is now a 1 uA nfet mirror of a fourth PTAT output (IB4), with the same receiving diode as every other
bias input. The same samples then gave 0.247 mV at 0.62 V and 0.246 mV at 1.02 V. The comparator draws about
2.3 uA instead of 0.9 uA, and the PTAT core has one more output leg.
