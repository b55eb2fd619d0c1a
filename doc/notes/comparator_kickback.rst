Comparator kickback moved VREF
==============================

In the first whole-circuit conversions at tt the comparator decided wrongly for inputs up to about 3.5 mV at the
top plates (8 LSB), with the sign set by the code: too high near code 240 and too low near code 940. The
StrongARM's input pair (160 um2 a device) pulled both top plates down by about 50 mV within 5 ns of the strobe
while its channel formed. Part of that charge came through the bottom plates from VREF, which dipped by several
millivolts on its 15 pF before refbuf could respond. The P array holds the code's units on VREF and the N array
the complement, so the dip reached the two top plates unequally and looked like an input of a few millivolts
while the latch was still deciding.

The large pair now sits in a resistively loaded preamplifier with a gain of about 5.5, biased continuously at
about 0.8 uA, and the StrongARM behind it has a pair of 8 um2 a device. The top plates now see only the
preamplifier's steady gate charge. Every decision of a 100 nA conversion at tt was then correct (hand run of
the whole circuit, schematic), and the steps bench at tt gave 0.49 LSB against the fit. The preamplifier was
later enlarged to meet its offset budget.
