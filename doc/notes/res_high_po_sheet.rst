res_high_po values were off by a factor of six
==============================================

The first resistor sizes assumed about 2 kOhm a square for res_high_po. The kit's model gives about 320 ohm a
square plus about 280 ohm at each end. The PTAT and bias resistors were resized from that figure, and a
resistor value is now checked in an operating point before it is relied on.
