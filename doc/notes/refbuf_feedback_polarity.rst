refbuf closed its loop with positive feedback
=============================================

The first netlist of refbuf took the feedback to the gate on the mirror's diode side, so the loop was positive and
the follower's output sat 267 mV below its input. The output now returns to the pair device on the output side of the
mirror, and the input drives the device on the diode side.
