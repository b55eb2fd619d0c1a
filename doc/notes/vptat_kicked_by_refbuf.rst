VPTAT followed refbuf's tail
============================

During a conversion VREF rang by plus and minus 10 mV with a period of 2 to 3 us, and VPTAT moved by 5 mV
with it. refbuf's PMOS pair (w=384, l=4) had its n-well on its tail. In weak inversion most of the gate's
capacitance goes to the body, so about 6 pF joined the tail to VPTAT, whose only other load was R2 (about
270 kOhm). Each DAC trial pulled VREF down, the tail followed, VPTAT followed the tail, and VPTAT then crept
back with a time constant above 1 us.

Two changes fixed it. A 15 pF MIM capacitor (four 43 um plates) on VPTAT inside ptat holds VPTAT during the kick, and refbuf's
pair wells now go to VDD, so the gate-to-body capacitance is a fixed load instead of a path from the tail. The
well change cut VPTAT's step from each trial from 33 uV to 3.5 uV at ss. The wells cost about 0.15 V of
headroom, and at ss with REF at 0.68 V the VR buffer's tail device keeps 0.31 V.

cdac_settle measures the result with the real ptat and refbuf: 0.0007 LSB at tt through sign-off, and by hand
0.019 LSB at ss and 0.003 LSB at ff for VA - VR = 0.05 V, with a worst case of 0.060 LSB at ss for a code near
the low end. The capacitor made start-up slower, because VPTAT now settles with R2 times 25 pF. ptat_start
gave 28.1 us at tt through sign-off and 18.5 us at ss and 23.9 us at ff by hand, against 50 us.
