DDA cascodes in triode at ss, 0 C
=================================

Once the loop gain was read correctly it was 75 dB at ss, 0 C. The standard-threshold output device needed
1.06 V of gate drive at tt, and at ss, 0 C it pulled XP down to 0.50 V, which left the XP-side summing cascodes
with 0.03 V across them. The output device is now an lvt device (w=4, l=2), which puts XP at 0.83 V at ss,
1.12 V at tt and 1.44 V at ff.
