refbuf's pair wells carried supply steps into VREF
==================================================

refbuf's PMOS pair now has its n-well on an internal node WELL. WELL is fed from VDD through 10 MOhm (20 legs of
res_high_po, w=0.35, l=500) and held to VSS by 22 pF (six cap_mim_m3_1 plates of 43 x 43 um), which gives a time
constant of 220 us at ff, 270 us at tt and 330 us at ss (from the well's rise 59 us after the step in a hand copy of
vref_supply_step, ``/work/runs/refbuf/diag_well_CORNER``). A pfet switch from VDD to WELL is on at power-up and
turns off once the bias has charged its gate, so that the well does not have to charge through the filter. The block
keeps its ports. Each buffer carries about 10 mm of resistor and 12,000 um2 of MIM more than before, twice in the
top level, and the resistor legs can lie under the plates.

The wells went to VDDA with the fix in the note on VPTAT following refbuf's tail. In weak inversion each pair device
has 1.9 pF from gate to body (operating point at tt), so a VDDA step went straight onto VPTAT, whose only DC path is
R2, and VREF followed. You see it in the bench vref_supply_step, which steps VDDA by 10 mV through the converter
harness's 2 ohm and compares VREF, VR and VPTAT 5 us after the step with their values just before it.

Supply step
-----------

All figures below come from the schematic of ptat and refbuf with the extracted log core (signoff sim, run folders
``/work/runs/refbuf/vref_step_before_CORNER`` and ``/work/runs/refbuf/vref_step_after_CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at 5 us, before (uV)
     - VREF at 5 us, after (uV)
     - largest VREF change, before (uV)
     - largest VREF change, after (uV)
     - VR at 5 us, before and after (uV)
   * - tt
     - +542.6
     - +146.3
     - +1134
     - +146
     - +0.4, +2.9
   * - ss
     - +897.0
     - +419.3
     - +1110
     - +438
     - -0.3, +2.0
   * - ff
     - +427.8
     - +129.7
     - +1188
     - +133
     - -1.0, +2.0

VPTAT moves by almost as much as VREF in every case, so what is left is not in the buffer. A hand deck that feeds
ptat and refbuf from separate supplies (``/work/runs/refbuf/try1_split_CORNER``) puts 131, 405 and 115 uV on VREF at
5 us from ptat alone at tt, ss and ff, and 16, 15 and 15 uV from refbuf alone. With the wells on an ideal quiet
source, which was only a diagnostic, refbuf alone gave 2.5 to 3.3 uV (``/work/runs/refbuf/diag_split_idealwell_tt``
and ``_ss``), so the tail current source and the mirror carry at most about 3 uV, and VREF - VPTAT moves by 1 to 2
uV in DC. The stretch row vref_supply_step (100 uV) therefore still misses at every corner, on ptat's own path. That
path rises over about 5 us and is not the start-up kick capacitor (402 uV on VPTAT at ss with it returned to VSSA)
nor the coupling of the mirror gates to VDD (380 uV with 2 pF added from each to VDD,
``/work/runs/refbuf/diag_split_kick_ss`` and ``diag_split_gatecap_ss``).

Well against tail
-----------------

WELL sits at VDD in DC, 0.03 to 0.22 mV below it through the filter from the devices' junction leakage. The n-well's
own junction to the substrate is not in the schematic. Its leakage also flows through the 10 MOhm, and its
capacitance adds to the 22 pF. vref_supply_step prints each well against its tail at the operating point, and again
with the VR follower's input at 0.68 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF buffer (mV)
     - VR buffer at its REF (mV)
     - VR buffer at 0.68 V (mV)
   * - tt, 27 C, 1.8 V
     - 904
     - 611
     - 561
   * - ss, 0 C, 1.62 V
     - 668
     - 311
     - 311
   * - ff, 70 C, 1.98 V
     - 1149
     - 968
     - 835

The well stays above the tail in every case, as it did on VDD. During the fast and slow ramps of ptat_start the tail
of the VREF buffer rose at most 78 mV above its well at ss. At ff it reached 245 mV just after the fast ramp and
stayed above 100 mV for under 0.5 us, too little for the junction to carry any real current (hand deck,
``/work/runs/refbuf/try1_diagstart_ss`` and ``/work/runs/refbuf/final_diagstart_ff``).

DAC kicks
---------

The well is shared by both pair devices, so a DAC kick on VOUT reaches it through the output device's 1.9 pF. The 22
pF holds it to about 7 % of the kick, and by the capacitances about a tenth of that reaches VIN. cdac_settle gives
the step that VPTAT takes between a strobe and the next update, the worst over the ten trials.

.. list-table::
   :header-rows: 1

   * - Corner
     - VPTAT step at the low end, before and after (uV)
     - at the high end, before and after (uV)
     - cdac_settling, before and after (LSB)
   * - tt
     - 5.9, 8.5
     - 2.9, 5.8
     - 0.0455, 0.0461
   * - ss
     - 3.4, 5.8
     - 0.6, 1.1
     - 0.0459, 0.0459
   * - ff
     - 12.5, 15.6
     - 2.5, 8.4
     - 3.230, 3.235

These are far below the 33 uV at ss of the well on the tail, and the settling figures do not move (run folders
``/work/runs/refbuf/cdac_before_CORNER`` and ``cdac_after_CORNER``, schematic with the extracted log core). Two
wells, one for each device, each with its own 10 MOhm and three plates, gave 6.4 and 4.5 uV at tt but 158 uV on the
supply step and twice the resistor (``/work/runs/refbuf/diag_splitwell_cdac_tt``), and were not kept.

Start-up
--------

The filter first went in with a small diode-connected pfet from VDD to WELL as its only start-up path. After a
supply ramp the diode left the well short of VDD (0.57 V at the end of the slow ramp at ss), the rest charged
through the filter for about 1 ms, and VPTAT followed the slope of the well through the gate-to-body capacitance.
ptat_start took 44 to 51 us at ss against 40.9 us, and 49.0 us at ff_passives_high against 45.8 us. More plates or a
larger diode gained under 1 us, because the diode's current falls exponentially as the well nears VDD
(``/work/runs/refbuf/diag_ptatstart_*``).

The switch fixes it. Its gate START is a 30 x 30 um plate to VSS, charged to VDD by a small copy of the tail
master's current, so the switch holds WELL on VDD until about 30 us (ff) to 100 us (ss) after a fast ramp and leaves
it there when it opens. Once START sits at VDD the pull-up carries no current. On a dip to 0.9 V and back at ss,
VREF returns to its 1 % band as fast as before (77 us against 78 us). The well then comes back through the filter
and leaves 0.25 mV on VREF 100 us after the return and 0.07 mV after 600 us (hand deck,
``/work/runs/refbuf/diag_brownout_before_ss`` and ``diag_brownout_after_ss``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ptat_startup, before (us)
     - after (us)
   * - tt
     - 35.0
     - 35.1
   * - ss
     - 40.9
     - 41.1
   * - ff
     - 30.6
     - 30.5
   * - ff_low_supply
     - 27.7
     - 27.7
   * - ff_passives_high
     - 45.8
     - 45.7
   * - ss_passives_low
     - 33.7
     - 33.7

The figures after the change come from ``/work/runs/refbuf/ptatstart_after_CORNER``, and those before from the
sign-off and crossings tables.

Loop and offset
---------------

refbuf_loop gives a phase margin of 83.2, 83.9 and 82.4 degrees at tt, ss and ff at the corner's own temperature,
against 82.8, 83.4 and 81.9 before. The offset is unchanged within 0.1 uV at each corner and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF offset at 0, 27 and 70 C (mV)
     - VR offset at 0, 27 and 70 C (mV)
   * - tt
     - 0.137, 0.110, 0.131
     - -0.081, -0.080, -0.110
   * - ss
     - 0.137, 0.111, 0.125
     - -0.058, -0.053, -0.052
   * - ff
     - 0.146, 0.113, 0.136
     - -0.133, -0.148, -0.240

The VREF offset moves by at most 0.033 mV over 0 to 70 C at each corner, as in the note on refbuf's error drifting
with temperature (``/work/runs/refbuf/loop_before_CORNER`` and ``loop_after_CORNER``, schematic).

The converter
-------------

supply_step at tt gave +6.01 LSB at 10 nA and -1.11 LSB at 200 uA before the change and +5.98 and -1.20 LSB after it
(``/work/runs/refbuf/supply_step_before_tt`` and ``supply_step_after_tt``, schematic with the extracted log core and
pairs, about 209 s of CPU each on an eight-core machine whose processor was not recorded). The refbuf path was never
a large part of these figures. A copy of the bench that also writes VREF, VPTAT, VA and VR
(``/work/runs/refbuf/diag_supply_step_before_tt`` and ``_after_tt``) shows that VA - VR at the sampling edge moves
by +3.09 mV at 10 nA and -0.56 mV at 200 uA, which is the whole shift. The 200 uA figure comes from the step back
down, 150 us later, hence its sign. A fractional code is read from the residue at the end of the conversion, about
35 us after the step, where the old VREF kick had fallen to 10 uV, and with the filtered well it is 30 uV. The
difference of 0.1 LSB at 200 uA is of the order of the transient's tolerance (reltol=1e-4 of a VA near 0.88 V is
88 uV). A step 20 us after the sampling edge, among the trials, shifted the codes by +0.27 and +0.25 LSB before
and by +0.17 and +0.16 LSB after (``/work/runs/refbuf/diag_supply_trials_before_tt`` and ``_after_tt``).

vref_supply_step takes 3 to 4 s of CPU a corner (the same machine, processor not recorded).

With the trim string and the two-unit mirror
--------------------------------------------

The figures above come from the bench as it stood before R2 moved into ktrim. With ktrim at word 64 between
ptat and refbuf, the same bench gave 157, 261 and 144 uV at tt, ss and ff with the four-unit mirror (commit
4e8bdf0 with the bench mended), and 257, 395 and 234 uV with the kept two-unit mirror (commit 3c070c7), in
every case with VTRIM moving by as much as VREF (signoff sim, schematic). The PTAT core's own supply path is
what is left, and it grew with the lower degeneration. The stretch row stays unmet.

