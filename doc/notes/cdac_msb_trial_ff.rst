MSB trial still moving at its strobe at ff
==========================================

With its instants taken from the logic and its inputs from the range ends, cdac_settle gave 1.75 LSB at ff for
the MSB trial at the low end (code near 16, VA about 0.22 V), where the row allows 0.1 LSB. Every later trial
settled to under 0.05 LSB. The top-plate difference of that trial is about 0.17 V, or 500 LSB, and it still moved
by 0.6 mV between the strobe at 1.5 us and the end of the trial, so the decision itself had a wide margin.

The drift follows the comparator's preamplifier, as three runs at ff show (signoff sim, schematic). A likely path,
not isolated in a run, is the pair's gate-to-drain capacitance: fully steered by the MSB trial, the preamplifier's
outputs swing by about 0.5 V and return part of that swing to the top plates while the loads settle.

1. Top-plate switches of l = 0.5 instead of 0.15, against leakage from VMID: 3.24 LSB against 3.23, no change.
2. The resistor-tailed preamplifier that the design had before: 1.75 LSB.
3. The current-source tail from IB4, which the comparator's offset at 0.62 V needs: 3.23 LSB, kept.

The crossings then showed the same miss at 1.62 V with fast or typical devices: 8.13 LSB at ff and 7.40 LSB at
tt, while ss at 1.62 V gave 0.046 LSB (signoff sim, cdac_settle with vdd = 1.62). Fully steered, the
preamplifier's 1 uA tail drops 1.1 V across one 1.1 MOhm load, which at 1.62 V leaves that side's drain near
its common source and would put the pair device in triode. That was worked out from the sizes and not
isolated in a run. The row
cdac_settling_low_supply keeps that case, and both rows stay open in ``signoff/pending``. A load of fewer units
or a clamp on the preamplifier's outputs would keep the pair saturated, at some cost in gain and offset, and
was not tried.
