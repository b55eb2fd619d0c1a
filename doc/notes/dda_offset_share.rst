DDA offset above its share
==========================

dda_offset gave a sigma of 0.429 mV over 30 samples at tt against 0.39 mV with the pairs as schematic devices
(four parts of w=120 a side). Three changes to the rest of the amplifier were tried on the extracted pairs, each
with the same seeds: folded sinks of four times the area (0.343 mV), mirror loads of four times the area
(0.350 mV) and tail devices of four times the area (0.356 mV), against 0.351 mV without a change. None moved the
figure by more than 0.01 mV, so the pairs themselves set it, and their size is held by the capacitance budget
on IN. No change was kept.

The figure follows the draws of the devices that are simulated. The drawn pairs extract as 96 fingers a side,
which gave 0.351 mV, and with the parallel fingers merged into one device a side for speed they gave 0.385 mV
(signoff sim, extracted pairs). The sigma of 30 samples carries about 13 % of statistical spread, so the row is
met with little margin, and mismatch_1u is the row that judges the whole offset budget.
