Comparator held its last decision
=================================

With the NAND latch driven straight from the StrongARM outputs, the comparator kept its previous decision for
inputs up to at least 0.4 mV. The NAND gates load the two latch outputs unequally, and the imbalance depends on
the state that the latch holds, so it acts as hysteresis.

Two inverters now sit between each StrongARM output and the NAND pair, so both outputs see the same load whatever
the held state. After the change the comparator decided plus and minus 25 uV correctly at tt, ss and ff (fet
corners only) in a hand-run schematic transient. That deck was not kept, and comparator_offset is the bench that
will record it.
