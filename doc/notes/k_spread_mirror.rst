K spread from the PTAT mirror
=============================

The PTAT core's pfet mirror has two res_high_po units (54.4 kOhm) in the source of each leg, about 0.055 V at
tt, which cuts a threshold offset's share of the branch current from the plain mirror's 17.5 /V to about 9 /V.
The nfet pair is w=384, l=8 instead of w=64, l=4, the nfet cascodes w=512, l=2 and the pfet cascodes w=384, l=2,
with four units in the nfet string and two in the pfet string. The start-up pulls pgate and pcasc with
low-threshold devices and ngate up with a follower of the kick, and its sense device is w=16.

A first cut with four units a leg and l=1 cascodes met the aim for the shares that fall as 1/T (0.38 % at 27 C),
and the attempts and results below up to "Two units a leg" describe it. It lost 0.15 % of K at ss, 0 C, 1.62 V,
where its cascodes ran out of headroom, and accuracy_10n went to 6.67 % at ss against 6 %. "Degenerated PTAT
mirror lost K at ss" records that failure and the attempts that led to two units.

Attempts
--------

Each attempt was judged first on the kbudget bench at tt, 27 C, and on ptat_start (signoff sim, schematic). The
thermal shares are the groups that fall as 1/T, summed root-square, which leaves out R1:R2 and the new
degeneration, whose share is the same at 0, 27 and 70 C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Diode device (%)
     - VPTAT leg (%)
     - Other branch (%)
     - nfet pair (%)
     - Thermal shares (%)
     - ptat_start tt, ss (us)
   * - as drawn before
     - 0.80
     - 0.47
     - 0.33
     - 0.49
     - 1.12
     - 35.0, 40.9
   * - mirror w=80, l=20, one pfet string unit
     - 0.53
     - 0.31
     - 0.22
     - 0.49
     - 0.85
     - 34.2 at tt
   * - four degeneration units, pair w=256, l=4, nfet cascodes w=512, l=2, pfet cascodes w=384, l=2 on pgate,
       start-up as before
     - 0.22
     - 0.13
     - 0.09
     - 0.24
     - 0.42
     - 43.8, 62.4
   * - the same with a sense device of w=4
     -
     -
     -
     -
     -
     - 41.3, 53.1
   * - five units, pair w=384, l=4, low-threshold start devices
     - 0.19
     - 0.12
     - 0.08
     - 0.20
     - 0.38
     - 46.5, 60.5
   * - the same with the ngate follower and nfet cascodes of w=256, l=1
     - 0.19
     - 0.12
     - 0.08
     - 0.20
     - 0.38
     - 41.1, 45.2
   * - four units, pair w=384, l=8, all pfet cascodes w=384, l=2
     - 0.23
     - 0.14
     - 0.09
     - 0.14
     - 0.38
     - 45.4, 52.7
   * - four units, pair w=384, l=8, pfet cascodes w=192, l=1 (kept)
     - 0.23
     - 0.14
     - 0.09
     - 0.14
     - 0.38
     - 35.2, 41.8

The longer mirror is described in "Longer mirror devices cut K's spread by a third only", the start-up of the
degenerated core in "Degenerated PTAT mirror started slowly at ss" and the cascodes' gate area in "Wide pfet
cascodes slowed the degenerated core's loop". With the kept design, five units left the branch-1 pfet cascode
0.068 V and the branch-2 nfet cascode 0.048 V at ss, 0 C, 1.62 V (hand operating point), so four were kept.

Results
-------

The budget comes from ``make kbudget`` before and after the change, at tt (schematic ptat and refbuf), and the
spread from transfer_op at tt with 30 samples (signoff sim, schematic with the log core and the DDA pairs
extracted).

.. list-table::
   :header-rows: 1

   * - Group
     - Before, 0 / 27 / 70 C (%)
     - After, 0 / 27 / 70 C (%)
   * - core mirror diode device
     - 0.848 / 0.798 / 0.736
     - 0.254 / 0.232 / 0.204
   * - other core branch
     - 0.357 / 0.331 / 0.302
     - 0.104 / 0.094 / 0.082
   * - VPTAT output leg
     - 0.493 / 0.467 / 0.435
     - 0.152 / 0.139 / 0.123
   * - mirror degeneration
     -
     - 0.121 / 0.121 / 0.122
   * - nfet pair
     - 0.543 / 0.493 / 0.429
     - 0.156 / 0.142 / 0.124
   * - refbuf pair, refbuf mirror
     - 0.161, 0.136 / 0.146, 0.123 / 0.128, 0.105
     - the same
   * - pnps
     - 0.092 / 0.087 / 0.081
     - the same
   * - R1:R2
     - 0.108 at each
     - the same
   * - thermal shares
     - 1.200 / 1.119 / 1.020
     - 0.420 / 0.383 / 0.336
   * - all but R1:R2
     - 1.200 / 1.119 / 1.020
     - 0.437 / 0.402 / 0.358
   * - all groups
     - 1.205 / 1.125 / 1.026
     - 0.451 / 0.416 / 0.374

Over the 30 samples VREF's sigma fell from 2.77 mV (1.03 %) to 0.86 mV (0.32 %), and the span from 10 nA to
200 uA from 10.5 to 3.1 codes. A run of 100 samples gave 0.94 mV (0.35 %). The budget is 10 to 20 % above the
sampled spread. A hand run of 200 samples of single devices gave 0.151 % for a res_high_po unit against the
kit's 0.160 % for its body, and 0.25 % for a pnp's emitter current at 0.65 V against 0.27 % from its IS and BF
constants.

The nominal VREF at tt, 27 C moved from 267.99 mV to 268.09 mV (transfer_op). At the three corners (signoff sim,
schematic):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ptat_startup (us)
     - at most 50
     - 35.2
     - 41.8
     - 29.4
   * - slope_drift (%)
     - at most 0.6
     - 0.084
     - 0.167
     - 0.130
   * - refbuf_stability (deg)
     - at least 60
     - 82.8
     - 83.4
     - 81.9
   * - supply_current (uA)
     - at most 40
     - 35.5
     -
     -

slope_drift rose from 0.023, 0.032 and 0.075 %, since the degenerated mirror's ratio and the short cascodes move
K by a little more over 0 to 70 C, and stays within the row. refbuf_loop biases the follower from its own
sources and gives the same figures as before. The bias outputs carry 1.094 uA at tt, 0.894 uA at ss and 1.417 uA
at ff against 1.087, 0.899 and 1.387 uA before (hand operating points).

Headroom
--------

Operating points at ss, 0 C, 1.62 V and at ff, 70 C, 1.98 V (hand runs with signoff's models) leave every device
of the core in saturation. The tightest are these.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS at ss (V)
     - VDS sat at ss (V)
     - VDS at ff (V)
     - VDS sat at ff (V)
   * - xnc2, nfet cascode of branch 2
     - 0.076
     - 0.045
     - 0.752
     - 0.056
   * - xpc1, pfet cascode of branch 1
     - 0.090
     - 0.041
     - 0.590
     - 0.052
   * - xn2, nfet pair
     - 0.099
     - 0.038
     - 0.148
     - 0.049
   * - xp1, mirror device of branch 1
     - 0.106
     - 0.049
     - 0.143
     - 0.073
   * - xp2, mirror diode device
     - 0.117
     - 0.049
     - 0.135
     - 0.073

Two units a leg
---------------

The kept core's budget (``make kbudget`` at commit 3c070c7, schematic ptat, ktrim and refbuf at tt) gives 0.512 %
at 27 C for the shares that fall as 1/T (0.558 % at 0 C and 0.454 % at 70 C), and 0.540 % for all groups. The
mirror's three legs come to 0.45 % root-square of that, the nfet pair to 0.14 %. Over the 30 samples of
transfer_op VREF's sigma is 1.63 mV (0.61 %), against 2.77 mV (1.03 %) before any change and 0.79 mV (0.29 %)
with four units. The aim of 0.4 % for the 1/T shares is not met.

At the three corners (signoff sim, schematic) ptat_startup gives 37.2, 44.9 and 30.3 us at tt, ss and ff,
slope_drift 0.018, 0.022 and 0.065 %, and refbuf_stability 83.2, 83.9 and 82.4 deg.

Open items
----------

The shares that fall as 1/T stay at 0.51 % at 27 C against the aim of 0.4 %. Of the three recorded attempts
that change the mirror (a longer mirror, four units of degeneration, two units with longer cascodes), only four
units met it, and they need about 0.06 V more headroom in branch 1 than ss, 0 C, 1.62 V leaves. A wider mirror
at two units slowed the start-up at ss past its row. The trim at 27 C takes out the whole spread there, and what
remains at 0 and 70 C is judged by the trimmed rows.
