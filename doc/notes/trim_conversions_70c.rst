Trimmed conversions at 70 C
===========================

The trim bench first moved every operating-point code of a trimmed sample by the conversion shift measured at
27 C. At 70 C the shift is not the same, so the trimmed figures at 70 C rested on an approximation that nothing
checked. The bench now converts each trimmed sample at 10 nA and 200 uA at 0, 27 and 70 C, takes those codes
from the conversions, and moves the 1 uA operating point by the mean shift of the two at its temperature.
trim_agreement is the larger departure of the two shifts from their mean, at each of the three temperatures.

Tolerance at 70 C
-----------------

The mismatch bench converts 1 uA and 200 uA with a relative tolerance of 1e-3 and a largest step of 100 ns,
which moved the 27 C codes by at most 0.025 LSB. The first trim bench took the same settings at every
temperature. Hand copies of its decks for mismatch sample 1 at word 77 (``signoff sim`` run folder
``/tmp/runs/trim_b``, schematic with the extracted log core and pairs, at commit a4a3990) gave these fractional
codes:

.. list-table::
   :header-rows: 1

   * - Point
     - reltol 1e-4, 20 ns
     - reltol 1e-3, 100 ns
     - reltol 1e-3, 20 ns
     - reltol 3e-4, 100 ns
   * - 10 nA, 70 C
     - 10.724
     - 9.686
     -
     -
   * - 200 uA, 70 C
     - 1010.070
     - 1010.616
     - 1010.641
     - 1010.220
   * - 10 nA, 0 C
     - 10.109
     - 10.091
     -
     -
   * - 10 nA, 27 C
     - 10.462
     - 10.451
     -
     -
   * - 200 uA, 0 C
     - 1008.143
     - 1008.145
     -
     -

At 70 C the looser tolerance moved 10 nA by 1.04 LSB and 200 uA by 0.57 LSB, and the error falls about in
proportion to the relative tolerance, not with the largest step. At 0 and 27 C it stayed within 0.02 LSB. The
trim bench therefore keeps the harness's tolerance for its 70 C conversions and takes the looser one at 0 and
27 C. A 70 C conversion costs about 43 s against about 21 s (AMD EPYC, family 25, model 1).

The shift at 70 C
-----------------

With the harness's tolerance the shift at 70 C is -1.08 LSB at 10 nA and +0.09 LSB at 200 uA for that sample, where
the 27 C shift is -0.38 and -0.16 LSB. The +0.64 LSB that the looser tolerance gave at 200 uA agrees with the +0.65
LSB that a review of the design had measured at tt, word 64, so that figure most likely carried the same numerical
error. The 10 nA figure agrees with the review's -1.09 LSB.

The operating point cannot stand in for a 10 nA conversion at 70 C, and trim_agreement misses its 0.5 LSB there
(0.52 and 0.62 LSB on samples 1 and 2 at commit 1d869e4, run folder ``/tmp/runs/trim_c``). The trimmed figures do
not depend on it at the range ends, which are converted. The difference is the converter's own dynamic error at 10
nA, which the operating point does not see. It stays listed in ``signoff/pending`` until the front end's settling is
reworked.
