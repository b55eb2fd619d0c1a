MSB trial still moving at its strobe at ff
==========================================

With its instants taken from the logic and its inputs from the range ends, cdac_settle gave 1.75 LSB at ff for
the MSB trial at the low end (code near 16, VA about 0.22 V), where the row allows 0.1 LSB. Every later trial
settled to under 0.05 LSB. The top-plate difference of that trial is about 0.17 V, or 500 LSB, and it still moved
by 0.6 mV between the strobe at 1.5 us and the end of the trial, so the decision itself had a wide margin.

The drift follows the comparator's preamplifier, as three runs at ff show (signoff sim, schematic). A likely path,
not isolated in a run, is the pair's gate-to-drain capacitance: fully steered by the MSB trial, the preamplifier's
outputs swing by about 0.5 V and return part of that swing to the top plates while the loads settle.

1. Top-plate switches of l = 0.5 instead of 0.15, against leakage from VMID: 3.23 LSB, no change.
2. The resistor-tailed preamplifier that the design had before: 1.75 LSB.
3. The current-source tail from IB4, which the comparator's offset at 0.62 V needs: 3.24 LSB.

The row stays open in ``signoff/pending``. A cascode on the preamplifier's pair would isolate the top plates
from the output swing, but at ss the outputs sit near 1.07 V and leave no room for one at 1.62 V.
