The first trim selector slowed every conversion
===============================================

The first ktrim selected its tap with 42 MOSFETs: an inverter pair on each of the seven TRIM_K pins, two tap
switches on the lowest bit, and a series and a bypass switch for each of the six coarse segments, so that one switch
of each pair always conducted and the switch resistance dropped out of the step. It met every trim row, but the
mismatch bench's conversion at tt took a median of 21 % more CPU time than without it (9 runs of each side by side,
signoff sim, schematic, on an eight-core machine whose processor was not recorded), and 12 of those points came from
the 28 inverter devices alone. Each MOSFET costs the same to evaluate at every time point whether it switches or
not, and the word never changes during a run.

The selector now has 10 MOSFETs. Each coarse segment has one switch across it, driven straight from its pin, so a
set bit shortens the string and K falls as the word rises. Only the tap pair of the lowest bit needs a complement,
from one inverter. Every segment is longer by one switch's on-resistance (8 Ohm at w=96, tt), so a shorted segment
takes away exactly its steps and the string stays a straight line in the word.

ktrim_steps (signoff sim, schematic) gives steps of 0.0798 to 0.0801 % of K at tt, 0.0796 to 0.0801 % at ss and
0.0794 to 0.0824 % at ff, where the switch resistance moves most against the plates, and the default word within
0.0003 % of the untrimmed R2 at all three. Word 0 lies 5.12 % above the default and word 127 5.04 % below it. With
the 8 Ohm allowances left out, the steps at the coarse boundaries had ranged from 0.077 to 0.092 % at tt.
