CPU time of the sign-off run
============================

A clean clone's ``.ci/run`` used 264 CPU-minutes, which a two-core machine cannot finish inside CI's 120 minutes.
Almost all of it is the converter transients, and inside them the device evaluation (85 % of the samples of a
``perf`` profile of one conversion are in ngspice itself, 0.1 % in the logic and the bridges). A 10 nA
transient takes about 11,000 accepted time points for 100 us (accuracy_low at tt, commit b5c5621), most of them
in the 50 ns after each rising clock edge that sets the DAC or strobes the comparator.

CPU seconds differ about threefold between machines for the same work, so each lever is judged by ngspice's own
counts, which `rusage all` prints after the analysis: transient iterations, accepted and rejected time points.
The seconds beside them name the machine they were taken on. A lever is kept when no figure moves by more than
0.05 LSB or 1 % of its value at tt, ss and ff.

How the levers were measured
----------------------------

The figures come from ``signoff sim`` runs, one bench at one corner, with the log core and the DDA pairs from
their extractions and every other block from its schematic. The counts come from hand runs of the same run
folders at tt, with ``rusage all`` added at the end of the control block and the run folder's own start-up file,
so each hand run gives the same figures as its ``signoff sim`` run. The seconds are ngspice's analysis time on one
AMD EPYC (family 25, model 1, as ``lscpu`` names it, 8 virtual cores under KVM), with two runs at a time and other
work beside them, so they scatter by about 10 %. The slope bench resets ngspice before each of its three
temperatures, and its counts cover the last transient, at 70 C.

Digital logic clock
-------------------

The logic's clock comes from a digital oscillator through a 5.5 ns buffer (``benches/converter.inc``, commit
6d6c481), in place of the analog pulse and its input bridge. Each edge reaches the logic 5.5 ns after the
oscillator's, where a 5 ns analog edge crosses the bridge's threshold and passes its 2 ns delay. The analog clock's
edges had reached the logic 5.5 to 7.0 ns after the pulse started, as the time steps fell, so every logic output
now moves at the same clock edge as before, up to 1.5 ns earlier, with the same values in the same order (event
dumps of the first 60 us at 10 nA, tt). A digital clock adds no time points while nothing else moves.

ngspice 45 has no digital pulse source, and its oscillator ignores its own rise and fall delays, hence the buffer.
A source that reads the same edges from a file gave 22,657 iterations and 6,355 accepted time points over those
60 us, against 22,798 and 6,384 for the oscillator and 24,697 and 7,234 for the analog clock, so the oscillator,
which needs no file and no length, was kept.

.. list-table:: Counts at tt, before (commit 6111e4b) and after (commit 6d6c481)
   :header-rows: 1

   * - Bench
     - Transient iterations
     - Accepted time points
     - Rejected time points
     - Analysis (s)
   * - accuracy_low
     - 89,386 / 82,730
     - 25,565 / 22,681
     - 4,329 / 4,435
     - 106.8 / 77.1
   * - accuracy
     - 263,744 / 244,877
     - 76,024 / 67,329
     - 12,576 / 13,176
     - 257.9 / 241.7
   * - steps
     - 155,193 / 145,012
     - 44,572 / 39,553
     - 7,443 / 7,757
     - 153.4 / 158.5
   * - slope, 70 C
     - 108,924 / 99,639
     - 31,261 / 27,576
     - 5,190 / 5,102
     - 90.5 / 81.9
   * - supply_step
     - 155,040 / 143,912
     - 44,485 / 39,421
     - 7,522 / 7,698
     - 155.9 / 140.8
   * - fit_check
     - 88,571 / 82,194
     - 25,440 / 22,561
     - 4,241 / 4,417
     - 81.3 / 77.5
   * - model, 1 uA conversion
     - 67,521 / 63,015
     - 19,370 / 17,236
     - 3,256 / 3,377
     - 63.3 / 61.1
   * - supply
     - 44,278 / 40,907
     - 12,771 / 11,328
     - 2,123 / 2,199
     - 42.3 / 39.3

The clock cuts 11 to 13 % of the accepted time points and 7 % of the iterations. Every judged fractional code of
steps, accuracy and accuracy_low moved by at most 0.006 LSB at tt and ss, and by at most 0.004 LSB at ff except
the 10 nA point of accuracy_low at ff, which moved from 13.440 to 13.392 (0.048 LSB). Its error_pct moved from
2.025 to 2.073 %, which is 2.4 % of its value, since that figure is the fractional code's distance from the fit
plus half an LSB. The 10 nA point at ff moves by a few hundredths of an LSB with any change of the time steps: a
hand run of accuracy_low at ff at commit b5c5621, whose operating point took another path, read 13.403 and 13.447
for two consecutive conversions. The slope codes a decade moved by at most 0.006, supply_step's shifts by at most
0.031 LSB, the model's transistor conversion by 0.004 LSB and the supply current by 0.0003 uA. The clock is
kept.

Second conversion judged
------------------------

The first conversion after the operating point read 8.5 LSB high at 10 nA (tt), so the 10 nA decks judged the
third conversion. The harness now holds the arrays tracking from the operating point until the logic tracks, and
the logic resets every flop to 0 (commits dff9fc9 to b5c5621). The first conversion then samples a settled input,
and the second one reads as every later one does. The note "First conversion after the operating point" has the
cause and the attempts, and "DAC bits undriven after a simulator reset" the reset.

accuracy_low, supply_step, slope and the model's 1 uA conversion now judge the second conversion of a run after
the first, which the predecessor rule still checks, and their transients are one conversion shorter: 150 us in
place of 200 us, 300 us in place of 350 us, 200 us in place of 250 us a temperature, and 102 us in place of 152 us.
The tracking figure is read on the second and third conversions.

.. list-table:: Counts at tt, before (commit 6d6c481) and after (commit b5c5621)
   :header-rows: 1

   * - Bench
     - Transient iterations
     - Accepted time points
     - Rejected time points
     - Analysis (s)
   * - accuracy_low
     - 82,730 / 61,302
     - 22,681 / 16,893
     - 4,435 / 3,246
     - 77.1 / 60.6
   * - supply_step
     - 143,912 / 122,263
     - 39,421 / 33,645
     - 7,698 / 6,490
     - 140.8 / 123.9
   * - slope, 70 C
     - 99,639 / 80,197
     - 27,576 / 22,198
     - 5,102 / 4,100
     - 81.9 / 78.7
   * - model, 1 uA conversion
     - 63,015 / 41,181
     - 17,236 / 11,385
     - 3,377 / 2,183
     - 61.1 / 41.3
   * - accuracy
     - 244,877 / 243,688
     - 67,329 / 67,210
     - 13,176 / 13,020
     - 241.7 / 259.6
   * - steps
     - 145,012 / 143,508
     - 39,553 / 39,327
     - 7,757 / 7,585
     - 158.5 / 138.2

.. list-table:: Figures before both levers (commit 6111e4b) and after them (commit b5c5621)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - accuracy_low judged fractional code
     - 11.530 / 11.524
     - 9.761 / 9.750
     - 13.440 / 13.412
   * - accuracy_low.error_pct
     - 3.986 / 3.992
     - 5.836 / 5.848
     - 2.025 / 2.053
   * - accuracy_low.tracking_error_lsb
     - 0.198 / 0.198
     - 0.191 / 0.188
     - 0.432 / 0.431
   * - accuracy.error_pct
     - 1.9215 / 1.9222
     - 2.1380 / 2.1383
     - 1.6354 / 1.6339
   * - steps.code_error_lsb
     - 0.0504 / 0.0504
     - 0.0504 / 0.0504
     - 1.0496 / 1.0496
   * - slope.drift_pct
     - 0.0179 / 0.0175
     - 0.0218 / 0.0238
     - 0.0652 / 0.0654
   * - supply_step.shift_lsb
     - 5.977 / 5.983
     - 7.989 / 8.000
     - 4.300 / 4.311
   * - model.agreement_lsb
     - 0.196 / 0.197
     - 0.192 / 0.192
     - 0.043 / 0.046
   * - fit_check.stale_lsb
     - 0 / 0.0005
     -
     -
   * - supply.idd_ua
     - 35.670 / 35.670
     -
     -

Every judged fractional code of accuracy, steps and accuracy_low moved by at most 0.011 LSB, except the 10 nA
point at ff (0.028 LSB, with error_pct 1.4 % of its value higher, as above). supply_step's shifts moved by at
most 0.011 LSB and the model's transistor conversion by 0.004 LSB. The slope bench's judged codes moved by at most
0.027 LSB and its slopes by at most 0.005 codes a decade. slope.drift_pct is a spread of three slopes that agree
within 0.15 codes a decade, and its change of 0.002 at ss is 0.005 codes a decade. The mismatch bench's
operating-point codes, which the trim search reads, moved by at most 0.0003 LSB at 27 and 70 C with the arrays
tracking in the operating point (hand runs at tt, 10 nA, 1 uA and 200 uA). The lever is kept.

Over the benches above, with tt standing for each corner, the two levers cut about 19 % of the transient
iterations. The mismatch bench is not counted there. It takes the clock and the tracking arrays from the same
harness, and its 10 nA deck can judge the second conversion in a 100 us transient in place of 150 us.

Earlier levers
--------------

These were tried on the circuit as it stood at commit 1c619e3, with ``signoff sim`` on the extracted log core and
pairs, on a machine that was not recorded. Where counts were not kept, the effect is given as it was measured.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Lever
     - Counts and time
     - Figures, kept or not
   * - KLU for the converter transients (``.options klu`` in the harness)
     - the same time points, about 10 % less CPU for a 1 uA conversion run beside the old solver
     - the same figures to the last printed digit at ff, 10 nA (fractional codes 13.494 and 13.488, 1.9147 %);
       kept, never for .noise
   * - largest step of 100 ns
     - 14 % fewer iterations
     - 10 nA at ff moved by +0.15 LSB (13.488 to 13.639) and the 70 C slope at ss by 0.06 codes a decade; not
       kept
   * - relative tolerance of 1e-3
     - half the iterations
     - 10 nA at ff moved by 0.55 LSB and slope_drift at ss from 0.032 to 0.154 %; not kept
   * - relative tolerance of 3e-4
     - 16 % fewer iterations
     - 1 uA within 0.01 LSB, but 10 nA at ff moved by 0.43 LSB and slope_drift at ss to 0.089 %; not kept
   * - relative tolerance of 1e-3 and largest step of 100 ns on the mismatch bench's 1 uA and 200 uA conversions
       alone (tt, 27 C)
     - 27 s of CPU a 200 uA sample against about 48 s
     - the judged fractional code of each sample moved by at most 0.025 LSB (30 samples at 1 uA, 10 at 200 uA);
       at 10 nA the same settings moved 3 of 12 samples by 0.08 to 0.11 LSB; kept at 1 uA and 200 uA
   * - Gear integration with the same largest step
     - 25 % more iterations
     - not kept
   * - device bypass
     -
     - wrong codes (1023 before a conversion at 1 uA); not kept
   * - comparator offset ramp of -1 to +1 mV in 200 us instead of -2 to +2 mV in 400 us, the same 20 uV a strobe
     - 13 CPU-minutes for the 60 runs against 29 before
     - sigma 0.246 mV at 0.62 V and 1.02 V (0.247 and 0.246 mV before), every sample tripping between -0.52 and
       +0.57 mV; kept
   * - the 10 nA tracking error read from the accuracy_low transient
     - the tracking bench is no longer run
     - the same transient as the tracking bench; kept
   * - the three mismatch conversions and the trim search in one command bench
     - the trim reads operating points only, so it adds no transient
     - the same three decks per sample; kept
   * - the log core's extraction simulated without its 32 dummies, whose three terminals all sit on VSS
     - 28 pnps in place of 60
     - a dummy carries no current and loads no node; kept

One more lever was tried at commit b5c5621 on the AMD EPYC above.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Lever
     - Counts and time
     - Figures, kept or not
   * - transient tolerance factor of 7 in place of the 1 that ngspice sets when a circuit holds XSPICE devices
       (``set xtrtol=7``), accuracy_low at tt and ff
     - 48,006 iterations and 12,326 accepted time points against 61,302 and 16,893 at tt, 54.3 s against 60.6 s,
       and 47,074 iterations against 61,429 at ff
     - 10 nA at tt moved from 11.524 to 11.600 (0.076 LSB); not kept

The relative tolerance stays at 1e-4. The 10 nA conversions at ff and the slope over temperature move by
hundredths to tenths of an LSB with every change of the time step, so those figures carry a numerical
uncertainty of that size.

The CI run of commit 030c508
----------------------------

A clean clone's ``time bash .ci/run`` with an empty HOME, on an eight-core machine with nothing else running,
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

Eight runs at a time inflate each run's CPU time on that machine. The 10 nA conversion deck of one mismatch
sample took 3.1 CPU-minutes alone and about 3.5 minutes beside seven others, and the same deck at commit e7b85e6,
before the trim string and the new reference, 2.8 CPU-minutes alone. The figure is not met and stands in
``signoff/pending``.

The CI run of commit d546232
----------------------------

A clean clone's ``time bash .ci/run`` with an empty HOME, on the AMD EPYC above with nothing else running, took
2383 s of wall time and 281 CPU-minutes (278 user, 3 sys). It ended with SIGNOFF OPEN for burdenlog, every
failure on the pending list and the five faults caught, and SIGNOFF PASS for logcore and dda_pairs. The run times
summed by bench, each run's span from its first file to its last, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time (min)
   * - trim (the tester's search and six conversions a sample)
     - 30
     - 139.1
   * - mismatch (three conversions a sample)
     - 30
     - 54.9
   * - accuracy
     - 3
     - 14.0
   * - comparator_offset
     - 60
     - 13.4
   * - slope
     - 3
     - 12.7
   * - steps
     - 3
     - 8.1
   * - supply_step
     - 3
     - 7.8
   * - model
     - 3
     - 5.3
   * - dda_sweep
     - 3
     - 4.0
   * - accuracy_low
     - 3
     - 3.5
   * - cdac_settle
     - 6
     - 3.4
   * - the rest
     -
     - 5.2

The earlier mismatch bench is now two benches. The mismatch bench converts each sample before trim, and the trim
bench searches the word on operating points and converts the trimmed sample at 10 nA and 200 uA at 0, 27 and 70 C,
with the harness's tolerance at 70 C (the note on the trimmed conversions at 70 C). Those six conversions make the
trim bench half of the run. The 10 nA conversion deck that took 3.1 CPU-minutes on the machine of the CI run of
commit 030c508 took 66 to 81 s on this one with the same 150 us transient, so that machine spends about 2.5 times
the CPU of this one, and this run would need about 700 CPU-minutes there.

What is left
------------

The trim and mismatch benches are two thirds of the run, and both now judge their 10 nA decks on the second
conversion. The accuracy and
steps benches spend a settling conversion after each step of the input, which the predecessor rule needs. The
slope bench's 100 nA conversion at 70 C reads 0.11 LSB above the steady value at tt, because the step to 100 uA
falls in its trials (246.332 against 246.221 with 100 nA held, hand run), and the old bench read the same. The
trim bench's 70 C conversions at the harness's tolerance cost about 43 s each against about 21 s at the looser
one, and a looser tolerance at 70 C moved the codes by 0.15 LSB even at 3e-4.
