DDA phase margin under 60 degrees at ff
=======================================

The first DDA had 57.5 degrees of phase margin at ff, and the lvt output device, which halved the output stage's
gm to 20 uS, took it to 46 degrees. The nulling resistor went from about 23 kOhm to about 92 kOhm (twice 1/gm of
the output device), which gives 68.4 degrees at ff, 80.7 at tt and 91.7 at ss (dda_loop, signoff sim).
