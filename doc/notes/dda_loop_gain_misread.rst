DDA loop gain read as 37 dB
===========================

dda_loop first printed a loop gain of 36.7 dB at 1.4 uA. The lower feedback resistor returns to VR, which is the
output of its follower (about 15 kOhm at the bench's 1 uA bias), so the string current moves VR by about 0.7 % of
VA, and VR drives pair 2's non-inverting gate. With the loop broken at FB alone, that weak positive path stayed
closed and the ratio at FB settled near 0.5 / 0.0074, whatever the amplifier's gain. The bench now holds pair 2's
gate at its operating point while it reads the loop gain, and takes the phase margin from the unmodified circuit.
The held and free margins agree within 0.8 degrees. The loop gain is 93.4 dB at tt (signoff sim).
