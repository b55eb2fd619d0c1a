First conversion after the operating point
==========================================

The first conversion of a converter transient read far from the later ones at 10 nA, so the 10 nA decks judged
the third conversion and simulated three. The accuracy_low bench (signoff sim at commit 6111e4b, log core and
DDA pairs extracted, the rest schematic) gave these fractional codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - First conversion
     - Second
     - Third
   * - tt
     - 20.057
     - 11.549
     - 11.530
   * - ss
     - 21.905
     - 9.786
     - 9.761
   * - ff
     - 18.108
     - 13.444
     - 13.440

The bridges start low in ngspice's operating point, so the P array sat on VSS and the top plates floated at
1.67 V (tt). Verilator starts its flops at 0 before the reset reaches them at the first clock edge, and the logic
raised SAMPLE at the first time step. Tracking then took the P array from VSS to VA, and at 10 nA the amplifier
and the input node had not recovered from that charge when the first conversion sampled.

A precharge in the first cycle out of reset, with the top plates on VMID, brought the first conversion to within
0.04 LSB of the second at tt, but left it 1.1 LSB high at ss and 0.84 LSB low at ff (signoff sim accuracy_low
at commit 5d14fc9), so the second conversion at ss followed no conversion within the predecessor rule's 1 LSB.
In steady operation the top plates float through the precharge and the first half of tracking, still holding
the charge of the previous sample, so the bottom plates' return to VA draws almost nothing. A first conversion
has no previous sample. With the top plates on VMID the P array's move from VREF to VA took its full charge
from VA, and with the top plates floating from 1.67 V their later step to VMID did the same (7.7 LSB high at tt
in a hand run).

The harness now holds SAMPLE and SAMPLE_TOP high from the operating point to 1.25 us after reset, past the
logic's first falling clock edge. The operating point then has the arrays tracking with the top plates on VMID,
so the first tracking phase draws nothing. The logic resets every flop to 0, which keeps every output low in
reset as the bridges start, and tracks from its first falling clock edge. With both (signoff sim accuracy_low
at commit b5c5621, same netlists) the first conversion reads the settled input and the second one the steady
state.

.. list-table::
   :header-rows: 1

   * - Corner
     - First conversion
     - Second
     - Third
   * - tt
     - 11.650
     - 11.524
     - 11.524
   * - ss
     - 9.503
     - 9.750
     - 9.755
   * - ff
     - 13.840
     - 13.412
     - 13.418

The 10 nA decks now judge the second conversion and simulate one conversion fewer.
