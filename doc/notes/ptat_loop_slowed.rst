Long PTAT mirror slowed the core's loop
=======================================

With all six pfet legs at w=192, l=8, about 78 pF sat on each of pgate and pcasc, with the 136 kOhm cascode string
between them. A small current step on pgate then decayed with a time constant of about 9 us against 2.6 us
before, which alone costs about 40 us to reach the 1 % band. Only the core branches and the VPTAT leg are now
long, which brings the time constant to about 5 us.

The start-up also pulled only pgate. pcasc lagged through its string, so pgate went down to about 1.0 V
against 1.36 V final and the outputs overshot VPTAT to about 1.5 V on the fast ramp. A second device on the
same kick now pulls pcasc as well, which also starts the core earlier at ss. A stronger sense device (w=4 or
w=16) discharged the kick before the core had started and was not kept.
