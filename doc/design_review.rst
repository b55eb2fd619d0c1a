Design review
=============

This table holds the faults that the design review found in the plan, with the fix that the design carries and
the row or run that covers each one. The failing cases were worked by hand from the kit's model parameters, not
simulated. Rows and benches are those of ``signoff/burdenlog.toml``, and the figures that they give are in the
README's table of results.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pairs sized for 0.25 mV offset put 3 to 4 pF of gate-to-well capacitance on IN when the n-well sits at VDD,
       so IN carries over 6 pF and the 10 nA bandwidth at 70 C falls to 8 to 9.5 kHz.
     - breaks bandwidth_10n
     - Each pair has its own n-well tied to its common source, which bootstraps the gate. IN is budgeted at 5.2 pF.
     - bandwidth_10n and input_capacitance (``c_in_pf`` of the bandwidth bench) at every corner
   * - At 10 nA and 200 uA each pair is over 90 % steered, so the balance tanh(x2) = (ITAIL1/ITAIL2) tanh(x1)
       magnifies a tail-ratio error 10 to 20 times, and the loop gain falls by about 20 dB.
     - breaks accuracy_10n and accuracy
     - Both tails come from one cascoded mirror. The pairs were later rearranged so that neither is steered (second
       review, case 1).
     - dda_gain_error and dda_loop_gain_ends (DDA sweep over IN - REF of plus and minus 0.15 V at three corners),
       dda_loop_gain, accuracy rows
   * - With the wells at VDD the pairs sit at REF and at VR, their slope factors differ by a margin that moves with
       temperature, and G drifts 0.9 to 1.6 % over 0 to 70 C.
     - breaks slope_drift
     - The n-well ties give both pairs the same slope factor.
     - slope_drift at every corner
   * - A 0.3 uA feedback string into a 300 kOhm divider moves VR by 0.09 V, so VA spans 0.21 to 0.99 V.
     - degrades margin
     - RF of 1 MOhm. VR is now driven by a follower of REF, which removes the divider.
     - va_low_v and va_high_v of the DDA sweep, function rows
   * - RF's Thevenin resistance at FB with pair 2's gate puts a pole at 130 to 320 kHz inside the loop.
     - breaks dda_stability or bandwidth_10n
     - A capacitor across the upper RF equal to the FB node capacitance, and a crossover at least 12 times the
       bandwidth needed at 10 nA.
     - dda_stability at 1.4 uA, bandwidth_10n at 10 nA
   * - Recombination grows when cold and slow, so with 16 devices the law alone is -5.0 to -5.3 % at 10 nA, ss, 0 C.
     - leaves under 1 % of the 6 % row
     - A linear budget at each end's own worst corner and 14 devices an array as the first cut. The 3 % stretch
       is out of reach for this core at ss, 0 C.
     - accuracy_10n and accuracy at ss and ff, and accuracy_10n_stretch listed as unmet
   * - Rounding the two fit points moves the fit line by up to 0.83 LSB at 10 nA.
     - breaks accuracy_10n
     - The fit uses fractional codes, taken from the residue on TOPP - TOPN over the LSB step of the same conversion.
     - fit_current, and the unit tests of the fractional code
   * - 8 % at 1 uA leaves 1.75 mV after the law residue and rounding, and 0.8 mV sigma passes all 30 samples with
       only 50 to 70 % probability.
     - breaks mismatch_1u on about one seed in three
     - 0.55 mV sigma in total: 0.25 mV a pair, 0.15 mV for tails and loads, 0.3 mV for the comparator after G
       and the top-plate attenuation.
     - mismatch_1u (30 samples), dda_offset and comparator_offset with their own samples
   * - Integer codes round each end of the slope by 0.5 LSB, which puts up to 0.29 % of rounding into the drift.
     - degrades margin
     - The slope bench uses fractional codes.
     - slope_drift, unit tests of the fractional code
   * - After IIN = 0 the input node discharges to about 0.3 V, and at 10 nA it needs 134 us (70 C) to settle
       within 0.5 LSB.
     - false datasheet claim
     - The first good code after IIN = 0 is stated as the third conversion.
     - ``make crossings`` (IIN = 0, then 10 nA, at 0 and 70 C), recorded in ``doc/crossings.rst``, and run again
       from 0.1 V in the third review
   * - The pnp's reverse Early voltage makes the law about 1.5 % steeper, so K of 10.25 gives 233.5 codes a decade.
     - little room for offset at the low end
     - 230 codes a decade measured at tt, 27 C, set by the PTAT resistor ratio.
     - fit_current prints the slope of the committed fit, function rows

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A random tail mismatch of 0.5 % between the two DDA pairs moves the balance at 200 uA from x = 1.832 to
       1.883, about 15 % of current error, while the mismatch run at 1 uA sees only 0.2 %.
     - breaks accuracy under mismatch
     - Pair 1 takes IN and FB, pair 2 takes VR and REF, and VR is a follower of REF (a second refbuf), so both
       pairs stay near balance over the whole range and the tail ratio drops out.
     - dda_gain_error, accuracy rows. Mismatch runs at 10 nA and 200 uA are listed as open.
   * - Accuracy points start from an operating point, so the first conversion hides the tracking error that the
       top-plate reset puts on VR and VA in continuous running.
     - hides up to 2.5 % at 200 uA
     - Every judged point follows a real conversion at the same current in the same transient (third review,
       case 3). VR now comes from a follower with 15 pF.
     - accuracy, accuracy_low, slope_drift, fit_current
   * - A PTAT core that never starts settles at once to 0 V and passes a settling-time row.
     - a dead part passes
     - The start-up bench starts from discharged nodes and measures settling to the conducting-state VPTAT expected at
       the run's temperature. A core that never gets there prints a failing settling time.
     - ptat_startup
   * - The converter truncates, so a fit through exact fractional codes reconstructs 0 to 1 LSB low from the
       integer code.
     - adds 0.5 % at 10 nA
     - The fractional code is the integer code plus the residue minus 0.5 LSB, so each integer code stands for the
       centre of its step.
     - unit tests of the fractional code, accuracy rows

Third review
------------

The whole circuit as first built was read as netlists and waveforms, and conversions at 10 nA and 200 uA were
rerun through ``signoff sim`` before each repair. Each case below has a row of ``signoff/burdenlog.toml`` or a
recorded run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the start of tracking the DAC arrays drew about 0.9 pC from VA and 0.5 pC from VR. Both kicks reached
       FB, pair 1's gates pulled IN down by 40 mV through TAIL1, and at 10 nA VA - VR sat 2.48 LSB (ss) above its
       settled value at the sampling edge.
     - costs the low end's margin
     - A precharge half cycle puts the P array on VREF and the N array near 0.64 V before tracking, and DP no
       longer changes on the SAMPLE edge, where the trial gates glitched (``doc/notes/tracking_kick.rst``).
     - tracking_10n at every corner
   * - Accuracy was judged on integer codes at six currents, so a lucky rounding passed.
     - accuracy missed at ss while shown met
     - error_pct is |fractional - fit| + 0.5 LSB in percent of current, the larger of both signs, and a clipped
       conversion fails.
     - accuracy, accuracy_low, accuracy_10n_stretch, the three mismatch rows, unit tests in
       ``tests/test_measurement.py``
   * - A deck that loops with ``reset`` left a dead first conversion in every later transient, so most judged
       points followed no real conversion.
     - figures not from continuous operation
     - One transient per deck where the temperature is fixed, with the current stepped right after a sampling
       edge. Each raw line names its predecessor, and the figure script refuses a predecessor more than 1 LSB
       away or a dead code 0.
     - every converter row, unit tests in ``tests/test_measurement.py``
   * - The DAC settling bench gave the MSB trial 2 us, where the logic gives 1.5 us, and held VR at 0.6 V.
     - the row met, but not as measured
     - The bench takes its instants from the logic, checked in Icarus, and its VA and VR from the log core and
       VR follower at 10 nA and 200 uA. Measured so, the MSB trial at the low end misses at ff and at 1.62 V,
       which stands open (``doc/notes/cdac_msb_trial_ff.rst``).
     - cdac_settling, cdac_settling_low_supply, ``tests/test_trial_timing.py``
   * - The preamplifier's resistor tail gave a gain of 5.4 at a 0.62 V top-plate common mode, and the offset
       was judged at 0.83 V alone. At 0.62 V the offset sigma was 0.79 mV against 0.48 mV.
     - breaks the comparator's offset share at the top end
     - The tail is a 1 uA mirror of a fourth PTAT output (IB4).
     - comparator_offset at 0.62 V and 1.02 V
   * - refbuf's n-wells on VDD couple a supply step into VREF.
     - undocumented behaviour
     - The code shift for a 10 mV step 5 us before sampling is measured and stated in the README.
     - supply_step_shift (stretch)
   * - The reference buffer has cascodes where the specification names a five-transistor OTA.
     - departure from the block list
     - Kept, because the plain follower drifted the slope by 0.67 % (``doc/notes/refbuf_offset_drift.rst``),
       and stated in the README.
     - slope_drift, refbuf_stability, cdac_settling
   * - After a long IIN = 0 at 70 C the input node falls toward 0.1 V, below the 0.3 V of the first crossing.
     - a false datasheet claim
     - The recovery is run again from 0.1 V. The first good conversion is now the tenth at 0 C and the seventh at
       70 C, and the README states the tenth.
     - ``make crossings``, recorded in ``doc/crossings.rst``
   * - The 1 uA mismatch row cannot see a slope error from the PTAT core's offsets or the pairs' gain mismatch.
     - hides a range-end error
     - 30-sample rows at 10 nA and 200 uA on the same seeds.
     - mismatch_10n, mismatch_200u
   * - With the tracking error gone, 10 nA at ss read 5.6 LSB below the fit. The PTAT core's nfet pair carried
       +79 uV at ss and -69 uV at ff from its cascodes' unequal drains, which moved K by -0.23 % and +0.29 %.
     - breaks accuracy_10n at ss
     - The delta-VBE ratio is 1 : 24 instead of 1 : 8, which makes the same offset 1.5 times smaller against
       delta-VBE (``doc/notes/ptat_ratio_24.rst``).
     - accuracy_10n, accuracy at ss and ff

Fourth review
-------------

The landed design with its drawn core, model, logic flow and datasheet was read as netlists, layouts and results,
and the plan beyond the specification was read with short runs on the kit's models. This table keeps the cases
about trim, the reference and CI's time. The front-end cases of the same review stand in ``signoff/pending``
until the front end is reworked.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - K = VREF / VT varies by 1.03 % sigma before trim, most of it from the PTAT core's pfet mirror at a gm/I of
       about 17.5 /V, which the earlier attempts on the nfet pair and the VPTAT leg never touched. R2 could only
       be trimmed in the netlist, while the datasheet told users to trim each part, and a part 4 % high clips
       10 nA.
     - 20 % at the range ends before trim, and no trim on silicon
     - ``make kbudget`` gives each matched group's share of K's sigma (``doc/kbudget.rst``). Two units of source
       degeneration in the PTAT mirror, a wider nfet pair and l=2 cascodes cut K's sigma over 30 samples from
       1.03 % to 0.61 % (``doc/notes/k_spread_mirror.rst``). Four units cut it to 0.29 % but cost K 0.15 % at ss,
       1.62 V, 0 C, where accuracy_10n rose to 6.67 % (``doc/notes/ptat_degeneration_headroom_ss.rst``). A 7-bit
       TRIM_K word on the macro selects R2 in steps of 0.08 % of K (ktrim), and a tester finds it with a per-part
       offset constant for software.
     - trim_step, trim_monotonic, trim_range (ktrim_steps at every corner), trimmed_10n, trimmed_1u,
       trimmed_200u, trim_agreement and trim_word_in_range (mismatch, 30 samples), mismatch_10n, mismatch_200u
   * - Every share of K but the resistor ratio is a weak-inversion threshold term that falls as 1/T, so a trim at
       27 C leaves 5 to 13 % of each at 0 and 70 C.
     - a trimmed part drifts off at the temperature ends
     - The 1/T shares are cut by design, and each trimmed sample is judged at 0, 27 and 70 C with its 27 C words.
     - trimmed_10n, trimmed_1u, trimmed_200u (worst of the three temperatures), slope_drift
   * - refbuf's pair wells on VDDA coupled a 10 mV supply step into VPTAT and VREF through the gate-to-body
       capacitance, +543 uV on VREF 5 us after the step at tt.
     - degrades the supply rejection
     - The wells sit on a node filtered from VDDA by 10 MOhm and 22 pF, with a switch that holds it on VDDA during
       start-up, so the DAC kicks still see a fixed well (``doc/notes/refbuf_well_supply.rst``).
     - vref_supply_step (stretch, what is left comes from the PTAT core's own supply path), refbuf_stability,
       cdac_settling, ptat_startup
   * - ``.ci/run`` used 264 CPU-minutes, which a two-core machine cannot finish inside CI's 120 minutes.
     - nothing lands on a two-core machine
     - KLU for the converter transients, a comparator offset ramp half as long, the 10 nA tracking read from the
       accuracy transient, the trim search on operating points beside the mismatch conversions, a looser
       tolerance for the mismatch bench's 1 uA and 200 uA conversions, and the log core's dummies out of its
       simulated extraction
       (``doc/notes/ci_time.rst``).
     - the CPU-minutes of the CI run named in the README, 516 for commit 030c508 on 8 cores, not met
       (``signoff/pending``)

Fifth review
------------

The design after its trim work (the TRIM_K string and selector, the degenerated PTAT mirror, refbuf's filtered
wells, the K budget and the trim search) was read as netlists and results, with hand runs on the run folders'
decks. This table keeps its five cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 70 C, 1 uA the trim search's operating point failed Newton, gmin and source stepping, and ngspice
       reported the last state of its 10 us transient fallback: sample 15 read 885.5 at 1 uA with VPTAT at
       0.626 V, and sample 1 printed no code, so the bench failed and mismatch_1u was not judged.
     - a row of the specification not judged in CI
     - The trim search is a bench of its own, so the mismatch rows are judged on every sample whatever it does.
       Every run's operating point falls back to a transient of 1 ms. Each point prints the slow nodes of the
       reference path and is refused unless they show a settled state, and a refused point is solved again at
       1.001 and then 0.999 times its current (``doc/notes/trim_points_false_op.rst``).
     - mismatch_1u, mismatch_10n and mismatch_200u (mismatch, 30 samples), the trim rows (trim, 30 samples),
       the trim tool's unit tests on an unsettled point and on a point with no code
   * - The trim bench moved its 0 C and 70 C operating-point codes by the conversion shift measured at 27 C,
       while a 10 nA conversion at 70 C reads about 1.1 LSB below its operating point.
     - trimmed figures at 70 C off by about 1 %
     - Each trimmed sample is converted at 10 nA and 200 uA at 0, 27 and 70 C, with the harness's tolerance at
       70 C, where the looser one moved the codes by 0.57 to 1.04 LSB (``doc/notes/trim_conversions_70c.rst``).
     - trim_agreement at 0, 27 and 70 C, trimmed_10n, trimmed_1u, trimmed_200u (trim, 30 samples)
   * - After a 50 us dip of VDDA to 1.0 V, refbuf's well start-up gate stayed near the dipped supply, the switch
       hardly conducted, and the well recharged through its filter: VREF took 340 us at ff to come within 0.1 %.
     - about 1 to 1.75 LSB at the range ends for several conversions after a dip
     - A plate from VDDA and a sense device on the well discharge the start-up gate on every supply recovery, and
       the switch recharges the well within 1.4 to 3 us (``doc/notes/refbuf_well_rearm.rst``).
     - vref_dip_recovery at every corner, the planted fault on the re-arm device, vref_supply_step,
       cdac_settling, ptat_startup, refbuf_stability
   * - A converter deck run by hand with plain ngspice took 126 s of user time for 65 s of wall time, because
       ngspice runs two threads unless told otherwise.
     - CPU time that buys nothing
     - Every configuration sets one thread in its start-up lines, and the command benches write it into their
       own. The sign-off's own start-up file already set one thread for its runs, so CI's earlier CPU figures
       were of one thread a run.
     - the start-up lines of every configuration and of ``tools/model.py``
   * - The same work took 154 CPU-minutes on one eight-core machine and 516 on another, so a lever measured in
       seconds is lost in the spread between machines.
     - levers misjudged
     - Levers are judged by ngspice's counts of iterations and time points, and every CPU figure names its
       processor. The logic's clock is a digital oscillator, and the first conversion after the operating point
       tracks from a settled array, so the 10 nA decks judge their second conversion
       (``doc/notes/ci_time.rst``, ``doc/notes/first_conversion.rst``).
     - the CI run named in the README, with its processor, and ``ci_cpu_minutes`` in ``signoff/pending``

Sixth review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - IIN = 0 leaves IN at 0 V, not 0.1 V, and 10 nA then reads code 0 for 600 us (tt, 27 C).
     - false datasheet claim
     - Recovery from 0 V stated as slower.
     - hand runs in ``doc/crossings.rst``
