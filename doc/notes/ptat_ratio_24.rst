K spread from the PTAT pair's offset
====================================

Once the tracking error at 10 nA was removed, accuracy_low gave a fractional code 5.55 LSB below the fit at
ss (9.82 against 15.37, signoff sim, schematic), or 6.2 % with the half LSB of quantization counted, against the
6 % of accuracy_10n. The tracking error had been holding the low end up by about 2.5 LSB. At 200 uA the code was
2.5 LSB above the fit at ss.

An operating-point study of the analog path (transfer_op bench) split the slope error. K = VREF / VT was
0.23 % low at ss and 0.29 % high at ff against tt, while delta-VBE / VT and the mirror ratio moved by under
0.1 %. The nfet pair of the PTAT core carried an offset of +79 uV at ss and -69 uV at ff. Its cascodes' drains
are the nfet diode node in one branch and the pfet cascode gate in the other, which differ by +0.33 V at ss
and -0.49 V at ff, and the cascodes pass a few millivolts of that to the pair's drains. Doubling the length of
the cascodes, and then of the pair too, left the offset within 5 uV of where it was, because the lvt model's
output conductance in weak inversion hardly depends on length.

The core now has a ratio of 1 : 24 in a 5 x 5 centroid instead of 1 : 8 in 3 x 3, and R1 is three units
instead of two, so the core current is unchanged while delta-VBE grows from 2.08 VT to 3.18 VT. The same offset
is then 1.5 times smaller against it. K now moves by -0.10 % at ss and +0.20 % at ff, delta-VBE / VT by 0.02 %,
and ptat_start at ss fell from 46.1 us to 40.2 us (signoff sim, schematic). The trim string was reset for
231 codes a decade at tt, 27 C (t2 and t4 shorted).

The low end remains the tight row at ss: the pnp arrays' recombination current, which grows when cold, puts
10 nA about 5.6 LSB below the typical fit in the operating-point study.
