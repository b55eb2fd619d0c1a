Crossings outside CI
====================

These runs are too long or too special for CI. ``make crossings`` starts them, and their results are recorded
here with the commit that they ran on. Every figure on this page comes from the schematic with the log core and
the DDA pairs extracted.

Block benches at the crossings
------------------------------

The specification's ranges allow corners that the three sign-off corners do not cover. ``make crossings`` runs
each block's shortest bench, and the 10 nA tracking bench of the whole circuit, at four of them, defined in
``signoff/crossings/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss (slow and cold)
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_low_supply (fast and hot at low supply)
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_passives_high (passives against transistors)
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_passives_low (passives against transistors)
     - ss
     - 1.62 V
     - 0 C
     - low

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss
     - ff_low_supply
     - ff_passives_high
     - ss_passives_low
   * - dda_stability (deg)
     - at least 60
     - 86.4
     - 63.9
     - 80.4
     - 69.3
   * - dda_loop_gain (dB)
     - at least 80
     - 95.7
     - 87.5
     - 87.5
     - 93.1
   * - dda_loop_gain_ends (dB)
     - at least 80
     - 95.3
     - 84.9
     - 84.9
     - 92.6
   * - dda_gain_error (%)
     - at most 0.1
     - 0.0075
     - 0.0112
     - 0.0049
     - 0.0087
   * - refbuf_stability (deg)
     - at least 60
     - 83.4
     - 82.1
     - 81.1
     - 85.1
   * - ptat_startup (us)
     - at most 50
     - 40.9
     - 27.7
     - 45.8
     - 33.7
   * - bandwidth_10n at 70 C (kHz)
     - at least 10
     - 22.3
     - 25.6
     - 22.0
     - 25.8
   * - input_capacitance at 70 C (pF)
     - at most 5.2
     - 2.48
     - 2.40
     - 2.49
     - 2.39
   * - tracking_10n (LSB)
     - at most 0.5
     - 0.20
     - 0.42
     - 0.45
     - 0.14
   * - cdac_settling (LSB)
     - at most 0.1
     - 0.046
     - **8.13**
     - **5.70**
     - 0.0076

The comparator, with its nominal devices, decided a 20 uV input step correctly at each of the four corners. The
DAC settling row misses at both fast corners for the same reason as at ff, where it stands open in
``signoff/pending``: the MSB trial at the low end, 500 LSB from its decision, still moves after its strobe. At
1.62 V it misses at tt too (7.40 LSB), so the row cdac_settling_low_supply keeps the low-supply case at every
corner, and it stands open as well (``doc/notes/cdac_msb_trial_ff.rst``). Every other block works and meets its rows at every crossing, and the tracking error at 10 nA comes closest to its
limit at the fast corners. Source: ``make crossings`` on the commit that added this page.

Recovery from IIN = 0
---------------------

With IIN = 0 the input node falls toward 0 V. From 0.1 V, the first good code at 10 nA is the tenth conversion
(500 us) at 0 C and the seventh at 70 C. From 0 V the recovery at 10 nA is slower, and a conversion 600 us after
the current returns still fails at tt and 27 C.

Nothing in the macro holds the input node up while no current flows. With IIN = 0 the operating point at tt and
1.8 V puts IN at 0.000 V and VA at 4.3 to 5.5 mV at 0, 27 and 70 C, so the DDA sits at its rail while IN charges
back through the log core.

``make crossings`` starts the whole circuit with IN at 0.1 V by an initial condition, applies 10 nA, and converts
24 times back to back at tt, at 0 C and at 70 C. The first good conversion is the first one from which every
fractional code stays within 0.5 LSB of the last. The figure script reads these conversions from the first one
on, without the predecessor check of the other benches, and the early codes of 0 are conversions clipped below
the range, not dead ones.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Fractional codes of conversions 1 to 24
     - First good conversion
   * - 0 C
     - 0 (nine times), 10.83, 10.92, then 10.92 within 0.001 LSB
     - tenth (500 us)
   * - 70 C
     - 0 (five times), 9.54, 11.58, 11.73, then 11.73 within 0.002 LSB
     - seventh (350 us)

At 10 nA, 2.3 pF would charge by 0.4 V in about 90 us, so IN carries much more charge while the amplifier is out
of its loop, which points to pair 1's gate capacitance. That was not isolated in a run, and higher currents were
not run. Source: schematic with the log core and pairs extracted, ``make crossings`` (``signoff sim
signoff/crossings/crossings.toml recovery --corner tt --at temp=0,70``) on the commit that added this page.

From its IIN = 0 operating point at tt, 27 C, with TRIM_K = 64 and IIN stepped to 10 nA through the 2 pF of the
harness, the whole circuit read code 0 in each of the twelve conversions that end by 600 us. The thirteenth,
sampled at 617 us, read 11.22 where the fit gives 14.95. IN rose by 0.20 V in the first 400 us, as if 10 nA
charged about 20 pF. Source: schematic with the log core and pairs extracted, hand runs of ``signoff sim`` at commit
1aec5b2 on copies of the recovery deck, one with IIN = 0 for the operating points at 0, 27 and 70 C and one
without the initial condition on IN for the conversions. These copies are not part of the project.
