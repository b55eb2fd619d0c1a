Comparator offset above its budget
==================================

With the preamplifier first built (pair of 160 um2 a device, loads of six narrow 92 kOhm units, gain about
5.5), comparator_offset gave a sigma of 0.65 mV over 30 samples at tt against 0.48 mV. The StrongARM pair behind
a gain of 5.5 and the mismatch of the narrow load resistors each added about 0.3 mV to the pair's own
0.38 mV. The loads are now twelve units of w = 0.69 a side (about 1.1 MOhm, gain near 12) and the pair has
320 um2 a device, which gave a sigma of 0.365 mV over the same 30 seeds. The larger pair loads the top plates
more, and the LSB at the top plates fell from about 0.42 mV to 0.34 mV (cdac_settle at tt).
