refbuf's well switch did not re-arm after a supply dip
=======================================================

refbuf's pair wells sit on WELL, fed from VDD through 10 MOhm and 22 pF ("refbuf's pair wells carried supply
steps into VREF"). The pfet switch xwellstart holds WELL on VDD at power-up until its gate START has charged to
VDD. It now also closes on every supply recovery. A new node REARM, lifted by a plate from VDD and held at VSS by
a 9 nA copy of the bias, drives an nfet that discharges START whenever the supply rises fast by more than about
0.5 V. A narrow pfet gated by WELL lifts REARM too when VDD stands 0.3 V or more above WELL (ff, 70 C), which
covers slower returns at ff. The block keeps its ports and adds one 15 x 15 um plate and three small devices.

Cause
-----

In a dip the switch's drain junction clamps WELL about 0.45 V above the dipped supply, and START follows the
supply down. On the return START sits near 1.0 V, so the regular-threshold switch, sized to leak little at
VSG = 0, barely conducts while its pull-up recharges START over 20 to 50 us. WELL is left 0.1 to 0.45 V low and
recovers with the filter's time constant of 220 to 330 us. Its gate-to-body capacitance lifts VREF meanwhile
(+0.35 % 100 us after the return at ff).

The bench
---------

vref_dip_recovery runs three copies of the reference path (ptat, ktrim at word 64, the VREF buffer, the other
bias outputs into receiver diodes and the cdac bottom plate on VREF) from the operating point, each through 2
ohm. One stays on a clean supply. The second dips to 1.0 V for 50 us and the third to 0.9 V for 2 us, both with
1 us edges, 30 us into the run. The bench checks that VREF moved by under 0.01 % over the 20 us before the
disturbances and that the copies agree there, and fails otherwise. It prints, for each copy, the time from the
end of the up edge until VREF stays within 0.1 % of the clean copy's VREF, and recovery_us, the worse of the two.
A copy still outside the band at 600 us fails the figure. The run takes about 10 s.

Results
-------

All figures come from signoff sim on the schematic of ptat, ktrim and refbuf, with the bench of commit 6b2265e.
The figures before the change come from refbuf at commit 6111e4b (run folders ``/tmp/rearm/dip_before_CORNER``),
and after it from commit bd28d91 (``/tmp/rearm/vref_dip_recovery_after_CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - dip, before (us)
     - dip, after (us)
     - glitch, before (us)
     - glitch, after (us)
     - VREF 100 us after the dip, before and after (%)
   * - tt
     - 217.9
     - 46.5
     - 137.8
     - 39.2
     - +0.158, -0.0000
   * - ss
     - 66.6
     - 70.3
     - 46.2
     - 47.2
     - +0.059, -0.0009
   * - ff
     - 341.2
     - 30.3
     - 317.9
     - 28.8
     - +0.353, -0.0002

The row vref_dip_recovery (at most 100 us) is met at every corner after the change and was missed at tt and ff
before it. With START at VSS the switch, still w = 1 and l = 1, brings WELL within 10 mV of VDD 1.4 to 3.0 us
after the return, so it needed no new size. What is left is the PTAT core's own restart. At ss the dip to 1.0 V
stops the core (VPTAT falls to 12 mV), and VPTAT takes about 70 us to return, as after a power-up. Before the
change the low well lifted VREF toward its band from below and shortened that figure by 3.7 us.

REARM rises by 97 to 99 % of each return, to 0.61 V at ss and 1.01 V at ff, and falls below 0.3 V 22 to 42 us
later. START is back at VDD 86 us (ff) to 169 us (ss) after the return, and the well is filtered again from then
on. On a falling edge the sink conducts backwards and REARM goes no lower than -0.33 V (hand copies of the bench,
``/tmp/rearm/hand/final_CORNER``).

What the filtered well bought
-----------------------------

vref_supply_step and cdac_settle were run before the change (``/tmp/rearm/vref_step_before_CORNER``,
``/tmp/rearm/cdac_before_CORNER``) and after it (``/tmp/rearm/vref_supply_step_after_CORNER``,
``/tmp/rearm/cdac_settle_after_CORNER``), signoff sim, schematic with the extracted log core.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_change_uv, before and after (uV)
     - VTRIM step at the low end, before and after (uV)
     - at the high end, before and after (uV)
     - settle_error_lsb, before and after (LSB)
   * - tt
     - 256.8, 256.8
     - 8.3, 8.3
     - 5.7, 5.8
     - 0.0813, 0.0794
   * - ss
     - 395.3, 395.4
     - 5.6, 5.6
     - 1.1, 1.0
     - 0.0508, 0.0508
   * - ff
     - 233.8, 233.9
     - 15.1, 15.1
     - 8.4, 8.4
     - 5.023, 5.005

The bench prints the step to 0.1 uV. Read from the waveforms in full precision (hand copies of both run folders,
``/tmp/rearm/hand/stepfine_before_CORNER`` and ``_after_CORNER``), the step grows by 0.010, 0.032 and 0.004 uV at
tt, ss and ff. The well's own step grows from 261 to 262 uV at ff through the gate of the well sense, and the
figure at ff is 233.8 uV again with that device removed. The VTRIM steps between a strobe and the next update,
the stand-in for the DAC kick on VPTAT since ktrim sits between ptat and refbuf, move by at most 0.1 uV, which
is the bench's print step. At 1.62 V the bench gives 8.342 and 8.342 LSB at tt and 7.634 and 7.634 LSB at ff.

Start-up and loop
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - ptat_startup, before (us)
     - after (us)
     - refbuf_stability, before (deg)
     - after (deg)
   * - tt
     - 37.22
     - 37.30
     - 83.23
     - 83.23
   * - ss
     - 44.94
     - 44.93
     - 83.88
     - 83.88
   * - ff
     - 30.29
     - 30.43
     - 82.37
     - 82.37

Both rows stay met (run folders ``/tmp/rearm/ptatstart_before_CORNER``, ``/tmp/rearm/ptat_start_after_CORNER``,
``/tmp/rearm/loop_before_CORNER`` and ``/tmp/rearm/refbuf_loop_after_CORNER``). After a power-up REARM now holds
START low until the bias has discharged it, so the switch opens later, at 80 us instead of 29 us after the fast
ramp at ff and at 189 us instead of 93 us at ss. Before the change the well at ff had not reached VDD within 2 mV
by the end of the 400 us run. It now does so 4.4 us after the fast ramp (hand copies,
``/tmp/rearm/hand/pstart_before_CORNER`` and ``_after_CORNER``).

Slower returns
--------------

The row judges 1 us edges. With 10 us edges the copies recover in 39.4 and 35.8 us at tt, 63.9 and 47.1 us at ss
and 16.9 and 8.1 us at ff (dip and glitch), against 224.2 and 151.8, 59.8 and 45.3, and 363.1 and 328.6 us
before the change. With 100 us edges the plate no longer lifts REARM far enough, and only the well sense acts.
It trips at ff, where the copies recover in 15.4 and 15.8 us against the dip copy still outside the band at the
end of the run before the change, but not at tt and ss, where they still take 268.7 and 254.2 us and 195.9 and
142.4 us as before. No row judges these cases (hand copies, ``/tmp/rearm/hand/*_edge10_CORNER`` and
``*_edge100_CORNER``).

Shallower dips at ff leave less on the well. A dip to 1.5 V does not lift REARM far enough and leaves the well
0.11 V low, VREF +0.064 % 100 us after the return and a recovery of 34.3 us, against 35.1 us before. A dip to
1.3 V fires the re-arm and recovers in 26.9 us against 203.0 us (``/tmp/rearm/hand/final_lv1.3_ff``,
``final_lv1.5_ff``, ``base_lv1.3_ff`` and ``base_lv1.5_ff``).

Variants
--------

Each was a hand copy of the bench (``/tmp/rearm/hand/vN_CORNER`` and ``vN_edge100_CORNER``).

1. A 1/48 copy of the bias as REARM's sink and no well sense gave 46.6, 70.3 and 30.2 us at tt, ss and ff.
2. The 1/114 sink of the kept circuit, still without the well sense, gave 46.5, 70.3 and 30.2 us, but on 100 us
   edges at ff the dip copy was still outside the band at the end of the run.
3. A well sense of l = 1 re-armed on 100 us edges at ff (15.5 and 15.8 us), but held REARM at 4.9 mV in DC at ff,
   70 C, against 0.46 mV at l = 4. Its leak is then about 13 % of the sink's current against about 1 %, too
   close to a leak that would hold START low for good.
4. A sink of three such devices in series, about 3 nA, still lifted REARM to only 0.27 V at tt and 0.35 V at ss
   on 100 us edges, and was not kept.
