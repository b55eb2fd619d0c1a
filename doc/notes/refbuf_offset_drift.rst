refbuf error drifted with temperature
=====================================

slope_drift gave 0.67 % at tt against 0.6 %. An operating-point budget of the whole circuit over 0, 27 and 70 C
showed the log law moving by 0.03 %, the DDA gain by under 0.01 % and the PTAT core's K by 0.15 %, while VREF -
VPTAT fell from 2.12 mV to 0.45 mV, which moved K by -0.57 %. The follower's mirror diode sat about 0.1 V above
VOUT, and that drain-voltage difference on the mirror and the pair, divided by 36 dB of gain, changed as VOUT
rose with temperature.

refbuf now has pfet cascodes on the pair drains (gates at VSS) and a low-voltage nfet cascode mirror whose bias
comes from the input branch through a 49 kOhm res_high_po, so no new current or port is needed. The gain is 55 to
57 dB in the VREF case, and VREF - VPTAT changes by 0.03 mV over 0 to 70 C at each corner with the real PTAT core
(hand runs). The cascoded follower first settled slower after a DAC kick (0.0014 LSB against 0.0007), and the
tail now takes a larger share of the same total current, which restored 0.0007 LSB at tt.
