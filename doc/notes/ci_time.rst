CPU time of the sign-off run
============================

A clean clone's ``.ci/run`` used 264 CPU-minutes, which a two-core machine cannot finish inside CI's 120 minutes.
Almost all of it is the converter transients, and inside them the device evaluation (85 % of the samples of a
``perf`` profile of one conversion are in ngspice itself, 0.1 % in the logic and the bridges). A conversion takes
about 15,000 time points for 100 us, most of them in the 50 ns after each rising clock edge that sets the DAC or
strobes the comparator.

Each lever below was tried on the circuit as it stood at commit 1c619e3, with ``signoff sim`` on the extracted log
core and pairs, and judged by whether any figure moved by more than 0.05 LSB or 1 % of its value.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Lever
     - Effect
     - Kept
   * - KLU for the converter transients (``.options klu`` in the harness)
     - the same time points and figures to the last printed digit at ff, 10 nA (fractional codes 13.494 and
       13.488, 1.9147 %), about 10 % less CPU for a 1 uA conversion run beside the old solver
     - yes, never for .noise
   * - largest step of 100 ns
     - 14 % fewer iterations, but 10 nA at ff moved by +0.15 LSB (13.488 to 13.639) and the 70 C slope at ss by
       0.06 codes a decade
     - no
   * - relative tolerance of 1e-3
     - half the iterations, but 10 nA at ff moved by 0.55 LSB and slope_drift at ss from 0.032 to 0.154 %
     - no
   * - relative tolerance of 3e-4
     - 16 % fewer iterations, 1 uA within 0.01 LSB, but 10 nA at ff moved by 0.43 LSB and slope_drift at ss to
       0.089 %
     - no
   * - relative tolerance of 1e-3 and largest step of 100 ns on the mismatch bench's 1 uA and 200 uA conversions
       alone (tt, 27 C)
     - the judged fractional code of each sample moved by at most 0.025 LSB (30 samples at 1 uA, 10 at 200 uA,
       against the same samples with the harness's settings), at 27 s of CPU a 200 uA sample against about 48 s;
       at 10 nA the same settings moved 3 of 12 samples by 0.08 to 0.11 LSB
     - yes, at 1 uA and 200 uA
   * - Gear integration with the same largest step
     - 25 % more iterations
     - no
   * - device bypass
     - wrong codes (1023 before a conversion at 1 uA)
     - no
   * - comparator offset ramp of -1 to +1 mV in 200 us instead of -2 to +2 mV in 400 us, the same 20 uV a strobe
     - sigma 0.246 mV at 0.62 V and 1.02 V (0.247 and 0.246 mV before), every sample tripping between -0.52 and
       +0.57 mV, and 13 CPU-minutes for the 60 runs against 29 before
     - yes
   * - the 10 nA tracking error read from the accuracy_low transient, lengthened from 150 to 200 us
     - the same transient as the tracking bench, which is no longer run
     - yes
   * - the three mismatch conversions and the trim search in one command bench
     - the same three decks per sample, and the trim reads operating points only, so it adds no transient
     - yes
   * - the log core's extraction simulated without its 32 dummies, whose three terminals all sit on VSS
     - 28 pnps in place of 60; a dummy carries no current and loads no node
     - yes

The relative tolerance stays at 1e-4. The 10 nA conversions at ff and the slope over temperature move by tenths of
an LSB with every change of the time step, so those figures carry a numerical uncertainty of that size.

The CI run of commit 030c508
----------------------------

A clean clone's ``time bash .ci/run`` with an empty HOME, on this machine (8 cores) with nothing else running,
took 4212 s of wall time and 516 CPU-minutes (513 user, 3 sys), against the limit of 150. It ended with SIGNOFF
FAIL for burdenlog, because the mismatch bench failed on one sample ("Trim search operating points at 70 C"),
and SIGNOFF PASS for logcore and dda_pairs. The planted faults were not run, as the failed spec check stopped the
configuration before them. The run times summed by bench, each run's span from its first file to its last, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time (min)
   * - mismatch (three conversions and the trim search a sample)
     - 30
     - 265.8
   * - slope
     - 3
     - 49.9
   * - accuracy
     - 3
     - 46.3
   * - supply_step
     - 3
     - 30.9
   * - comparator_offset
     - 60
     - 26.5
   * - steps
     - 3
     - 26.4
   * - model
     - 3
     - 16.5
   * - accuracy_low
     - 3
     - 15.2
   * - cdac_settle
     - 6
     - 10.4
   * - dda_sweep
     - 3
     - 8.5
   * - the rest
     - 
     - 13.2

Eight runs at a time inflate each run's CPU time on this machine. The 10 nA conversion deck of one mismatch
sample took 3.1 CPU-minutes alone and about 3.5 minutes beside seven others, and the same deck at commit e7b85e6,
before the trim string and the new reference, 2.8 CPU-minutes alone. The levers above did not bring the run near
150 CPU-minutes. The figure is not met and stands in ``signoff/pending``.

What is left
------------

The mismatch bench is half of the run. Its 10 nA conversion simulates three conversions, because the first one
after the operating point has no precharge before its tracking and reads about 9 LSB high, so the judged one
needs a good predecessor. A first conversion that starts from a precharged array, in the logic or in the harness,
would save a third of every 10 nA transient (mismatch, accuracy_low and the 10 nA points of the other benches).
The slope and accuracy benches convert each current at each corner in a transient of its own, and the slope
bench's 0 and 70 C conversions could share one transient a corner.
