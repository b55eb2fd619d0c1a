refbuf offset of 6 to 8 mV
==========================

With l = 1 devices the follower's systematic offset was 6 to 8 mV, because the mirror's diode and output
devices sat at very different drain voltages and their output conductance was high. At 0.1 % of slope drift per
millivolt this alone would break slope_drift. The pair and the mirror now use l = 4, and the lvt mirror is wide
enough that its gate voltage sits close to VOUT in the VREF case. The offset is now 0.8 to 2 mV on VREF over
tt, ss and ff (hand runs of refbuf_loop's operating point, schematic).
