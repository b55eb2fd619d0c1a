Tracking error at 10 nA from the DAC's charge kick
==================================================

At 10 nA, VA - VR at the sampling edge sat 2.48 LSB above its settled value at ss and 1.57 LSB at tt
(tracking bench, signoff sim, schematic). When tracking started, the P array's bottom plates moved from the
code pattern (near 0 V at low codes) to VA, and the N array's from near VREF to VR. About 0.9 pC came out of VA
and 0.5 pC out of VR. VA fell by 131 mV and VR by 28 mV. The amplifier follows VR, so both kicks reached FB.
Pair 1's gate capacitance (about 30 pF a side) sits on TAIL1, which follows FB, so IN was pulled down by 40 mV.
The pnp array then carried less than 10 nA for a few microseconds, and the charge gained on IN decayed with the
node's own time constant of about 7 us, which is too slow for the 16 us tracking phase.

Three runs at ss isolated the causes. Removing the estimated bottom-plate wire loads gave 0.87 LSB, and letting
the N array sample an ideal copy of VR gave 0.40 LSB, so the VR kick was the larger share. A 200 kOhm resistor
in series with each array spread the kick over 0.6 us but raised the error to 2.89 LSB, because the charge and
the amplifier's restoring time were unchanged.

The fix removes most of the charge. In the half cycle before tracking, the logic drives PRECHARGE and sets
every DP bit, which puts the P array on VREF and the N array on VSS, with the N array's MSB on VMID instead.
The P array then starts near VA at the low end, and the N array averages VMID / 2, near VR at every corner.

Two glitches were found on the way. DP returned to zero at the same clock edge that raised SAMPLE, and the
trial gates saw DP change before TENB rose, so every bit was briefly driven to its zero level. DP now holds the
precharge pattern through tracking. The N MSB's VSS switch had the same race against PRECHARGE's falling edge,
and its gate now takes PRECHARGE through an inverter with a slow pull-down.

After the change the tracking bench gives 0.36 LSB at ss, 0.07 LSB at tt and 0.07 LSB at ff (signoff sim,
schematic), against 0.5 LSB in tracking_10n.
