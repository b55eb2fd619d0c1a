K moves with process and supply
===============================

accuracy gave 3.98 % at ss against 3 % (signoff sim, schematic), while tt and ff met it. At 200 uA the code
was 4 above the typical fit because the slope at ss, 0 C is 0.8 % steeper. An operating-point budget of the PTAT
core put K at 10.335 at ss, 0 C against 10.403 at tt, 27 C. Two terms dominate. The nfet pair's offset moves
from -0.09 mV to +0.16 mV over the corners (0.33 % of K), and the measured delta-VBE is 0.2 % low at ss. The
offset comes from the core's two branches: their cascode drains differ by 0.33 V that follow VDD, and in weak
inversion the lvt devices' drain-induced barrier lowering turns a few millivolts at the mirror drains into
0.4 % of current.

Three changes were tried, each with ptat_start and the K budget at tt, ss and ff:

1. Pfet mirror and cascodes of w=192, l=8. K spread fell to -0.31 % at ss, 0 C and +0.25 % at ff, 70 C, but
   the larger gates made VPTAT overshoot to 1.5 V on the fast supply ramp and ptat_start rose to 53.6 us at tt
   and 63.5 us at ss.
2. The same with a stronger start-up (w=4, l=0.5 and a 20 um kick plate) or a weaker one (w=0.42, l=4). The
   strong one gave 57 us at tt, and the weak one 164 us at ss.
3. Long cascodes alone (w=192, l=8), with start-up devices of l=1 and l=2, and long devices with 10 pF instead
   of 20 pF on VPTAT. K spread was -0.43 % and +0.39 %, and ptat_start stayed at 50 to 72 us at ss.

A fourth change kept the long devices only where K depends on them: both core branches and the VPTAT leg
(w=192, l=8). The three bias legs stay short (w=82, l=4), and a second start-up device pulls the pfet cascode
gate from the same kick as the mirror gate. K then spreads by -0.31 % at ss, 0 C and +0.25 % at ff, 70 C
(operating point), and ptat_start gave 38.5 us at tt, 46.1 us at ss and 33.8 us at ff (signoff sim). The short
bias legs deliver 4 to 8 % more than the core current, more when cold. The block benches bias their blocks
from their own sources and don't see this, but the whole-circuit rows run with it. accuracy then gave 1.22 % at tt, 2.23 % at ss and 1.15 % at ff (signoff sim, schematic).
