burdenlog datasheet
===================

burdenlog is a log-compressing current-sense ADC channel for SKY130. It converts the sense-FET replica current
of a low-side motor driver, from 10 nA to 200 uA (86 dB), into a 10-bit code whose step is a constant 1.0 % of
the current. You feed it the replica current, a 1.4 uA reference current, a 1.2 V mid-scale voltage and a
1 MHz clock, and it returns a new code every 50 clock cycles (20 kS/s).

Two matched pnp arrays turn the input current and the reference current into VT ln(IIN/IREF). A differential
difference amplifier (DDA) doubles that difference, and a differential SAR converter quantizes it against a
reference that is itself a multiple of VT from a delta-VBE PTAT core. VT cancels, so the code's slope holds over
temperature, and you expand it in software with one offset and one slope.

Expanding the code
------------------

You recover the current from a code with

.. code-block:: text

   I = IREF * 10 ** ((code - offset - part_offset) / slope)

where IREF is the 1.4 uA reference, offset = 510.7059 and slope = 230.9996 codes a decade, and part_offset is the
part's own constant in LSB from its production trim (0 for an untrimmed part). The typical constants are
generated into the project's fit file by ``make fit`` from fractional codes at 100 nA and 100 uA at the typical
corner (tt, 1.8 V, 27 C), and CI checks that they are still current (fit_current, at most 0.1 LSB). Code 511 is
about 1.40 uA, code 280 about 140 nA and code 742 about 14.0 uA.

Codes 0 and 1023 are the clipped ends. Below 10 nA the code falls toward 0 and above 200 uA it rises toward 1023,
and neither damages the circuit.

Production trim
---------------

K = VREF / VT sets the slope, and it spreads between parts (0.61 % sigma over 30 mismatch samples at tt,
transfer_op at commit 3c070c7, schematic with the log core and the DDA pairs extracted), which moves 10 nA and
200 uA by several LSB before trim. You trim each part once, at 27 C and 1.8 V:

1. Set TRIM_K to 64 and convert 100 nA and 100 uA. Average at least 64 conversions of each into a fractional
   code. The converter's own noise of about 0.4 LSB rms dithers the codes, so the average resolves 0.1 LSB.
2. Take the slope S = (code at 100 uA - code at 100 nA) / 3 in codes a decade, and choose the word

   .. code-block:: text

      TRIM_K = round(1314 - (1314 - word) * S / 230.9996)

   where word is the one in use. K falls by 0.08 % for each step of the word, and the string is straight in the
   word, so 1314 is the word at which it would reach zero.
3. Set the new word, convert both currents again in the same way, and repeat step 2 once if it gives another
   word. Keep the word after that repeat.
4. Store part_offset = ((code at 100 nA - F(100 nA)) + (code at 100 uA - F(100 uA))) / 2 from the codes at the
   final word, where F(I) = offset + slope * log10(I / IREF) is the typical fit.

The word must lie from 0 to 127. Word 0 raises K by 5.12 % and word 127 lowers it by 5.04 %, and the 30 mismatch
samples chose words from 44 to 76. The trimmed errors in the characteristics come from the trim bench, which
follows this procedure on each sample with the codes of the analog path's operating points (511 + 512 (VA - VR) /
VREF) in place of averaged conversions, and then converts the trimmed sample at 10 nA and 200 uA at 0, 27 and
70 C. Those codes come from the conversions, and 1 uA from its operating point moved by the mean shift of the two
conversions at its temperature. The operating points agree with the conversions within 0.21 LSB at 0 and 27 C,
but at 70 C a 10 nA conversion reads 1.03 to 1.28 LSB below its operating point (CI run of commit d546232).

Block diagram
-------------

.. code-block:: text

   IIN  --+--[logcore: 14 pnp]--VSS                  dda_pairs + dda_gain, G = 2
          +-- IN  ------------------------------> pair 1: IN against FB ----+
   IREF --+--[logcore: 14 pnp]--VSS                                        |--> VA = VR + 2 (IN - REF)
          +-- REF --+---------------------------> pair 2: VR against REF --+
                    +--> refbuf (VR follower) --> VR
   ptat --VPTAT--> ktrim (R2 tap, TRIM_K[6:0]) --VTRIM--> refbuf --> VREF (15 pF MIM)
     | IB1 IB2 IB3 IB4 bias currents
     v
   cdac: P array samples VA, N array samples VR, top plates at VMID, then trials against VREF and VSS
     | TOPP, TOPN                          ^ PRECHARGE, SAMPLE, SAMPLE_TOP, DP[9:0]
     v                                     |
   comparator (preamplifier, StrongARM, SR latch) --COMP--> SAR logic --> CODE[9:0], DONE

The fractional code of a conversion is 511 + 512 (VA - VR) / VREF, where VREF is about 10.36 VT at the
typical corner. The log core and the DDA input pairs are drawn, and their layouts are shown at the end of this
page.

Pins
----

The analog macro and the SAR logic are delivered as two parts. You connect the pins in the first table, and
the second table lists the nets between the two parts, which you must route as they are.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
   * - VDDA, VSSA
     - supply
     - 1.62 to 1.98 V
     - analog and interface supply
   * - IIN
     - current in
     - 10 nA to 200 uA, pin at 0.37 to 0.80 V
     - sense-FET replica current, up to 2 pF source capacitance
   * - IREF
     - current in
     - 1.4 uA, pin at 0.52 to 0.68 V
     - temperature-stable reference current
   * - VMID
     - input
     - 1.2 V, about 2 uA drawn
     - mid-scale reference for the top plates
   * - CLK
     - input
     - 1 MHz, 50 cycles a conversion
     - conversion clock
   * - RST_N
     - input
     - active low
     - resets the SAR logic
   * - TRIM_K[6:0]
     - static input, VSSA or VDDA levels
     - 0 to 127, 64 untrimmed
     - K trim word, K falls by 0.08 % for each step of the word (see Production trim)
   * - CODE[9:0]
     - output
     - 0 to 1023
     - last result
   * - DONE
     - output
     - one CLK cycle high
     - CODE has just been loaded

.. list-table:: Nets between the analog macro and the SAR logic
   :header-rows: 1

   * - Net
     - From
     - Use
   * - SAMPLE
     - logic
     - bottom plates track VA and VR while high
   * - SAMPLE_TOP
     - logic
     - top plates held at VMID while high
   * - PRECHARGE
     - logic
     - half a cycle before tracking, sets the arrays near their tracking levels
   * - DP[9:0]
     - logic
     - trial pattern on the bottom plates
   * - STROBE
     - logic
     - clocks the comparator
   * - COMP
     - macro
     - comparator decision, high when the trial overshot

Timing of one conversion
------------------------

A conversion takes exactly 50 CLK cycles, counted from the rising edge that starts cycle 0. Conversions follow
one another without a gap while RST_N is high, and the first DONE after reset comes 49 cycles after RST_N rises.
RST_N is an asynchronous reset and the logic does not synchronise its release, so release it away from a rising
CLK edge (the logic's constraints allow 20 ns of skew across its registers). Drive CLK and RST_N with edges
under 1.5 ns, the cell library's limit.

In reset every output of the logic is low, so the arrays neither track nor precharge and their top plates
float. The first conversion after reset therefore tracks from arrays that did not follow VA and VR, and at
10 nA it can read several LSB high (about 9 LSB at tt in the benches before they held the arrays tracking
through reset, as the note on the first conversion after the operating point records). Discard the first
conversion after reset. The benches hold SAMPLE and SAMPLE_TOP high until the logic's first falling clock edge,
so their first conversion starts from a settled array, and they judge the second.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Event
   * - 0 to 15
     - the top plates sit at VMID and the bottom plates track VA and VR
   * - 16, rising edge
     - the top plates open (SAMPLE_TOP falls), which samples the input
   * - 16, falling edge
     - the bottom plates leave the inputs for the MSB trial (SAMPLE falls)
   * - 16 to 45
     - ten trials of three cycles each, STROBE high in the third cycle of each
   * - 49
     - CODE is loaded and DONE is high for this cycle
   * - 49, first half
     - PRECHARGE is high and every DP bit is set, ahead of the next tracking phase

The sample is taken at the rising edge of cycle 16, so the current that a code stands for is the one that the
input node held then. The input node's time constant at 10 nA allows about 20 kHz of bandwidth (bandwidth_10n).
With IIN = 0 the input node falls toward 0 V. From 0.1 V, the first good code at 10 nA is the tenth conversion
(500 us) at 0 C and the seventh at 70 C. From 0 V the recovery at 10 nA is slower, and a conversion 600 us after
the current returns still fails at tt and 27 C.

Electrical characteristics
--------------------------

The characteristics hold over 1.62 to 1.98 V and 0 to 70 C. They are simulated at three corners: tt (1.8 V,
27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, resistors and capacitors low).
Minimum and maximum are the lowest and highest of the three corners, and typical is tt. Mismatch figures come
from 30 fixed-seed samples at tt.

The source column says where each figure comes from. "Extracted core" means the whole circuit simulated on
transistors with the log core and the DDA pairs from their extracted layouts and the other blocks as
schematics, in the CI run of commit d546232. "Schematic" means a bench of the reference blocks alone, from
their schematics, in the same run. "Model" means the real-number model with its parameters from
block runs at the same corner, in the run of ``make transfer`` or ``make dnl`` recorded with the figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Input current range
     -
     - 0.01
     -
     - 200
     - uA
     - specification
   * - Resolution
     -
     -
     - 10
     -
     - bit
     -
   * - Slope
     - fit at tt
     -
     - 231.00
     -
     - codes a decade
     - extracted core, make fit
   * - Conversion rate
     - CLK 1 MHz
     -
     - 20
     -
     - kS/s
     -
   * - Expanded current error, 100 nA to 200 uA
     - worst of six currents
     -
     - 1.92
     - 2.14
     - %
     - extracted core
   * - Expanded current error, 10 nA
     -
     -
     - 3.99
     - 5.85
     - %
     - extracted core
   * - Slope drift, 0 to 70 C
     -
     -
     - 0.018
     - 0.065
     - %
     - extracted core
   * - Error at 1 uA with mismatch
     - worst of 30 samples, before trim
     -
     -
     - 3.77
     - %
     - extracted core
   * - Error at 10 nA with mismatch
     - worst of 30 samples, before trim
     -
     -
     - 11.2
     - %
     - extracted core
   * - Error at 200 uA with mismatch
     - worst of 30 samples, before trim
     -
     -
     - 12.1
     - %
     - extracted core
   * - Error after trim, 10 nA
     - worst of 30 samples at 0, 27 and 70 C
     -
     -
     - 5.23
     - %
     - extracted core, conversions
   * - Error after trim, 1 uA
     - worst of 30 samples at 0, 27 and 70 C
     -
     -
     - 1.33
     - %
     - extracted core, operating point and conversions
   * - Error after trim, 200 uA
     - worst of 30 samples at 0, 27 and 70 C
     -
     -
     - 3.28
     - %
     - extracted core, conversions
   * - TRIM_K chosen
     - 30 samples
     - 44
     -
     - 76
     -
     - extracted core, operating points
   * - Bandwidth at 10 nA
     - 70 C
     - 22.3
     - 23.9
     - 25.6
     - kHz
     - extracted core
   * - Input capacitance
     - 10 nA, 70 C, 2 pF source included
     - 2.40
     - 2.43
     - 2.48
     - pF
     - extracted core
   * - Analog supply current
     - over one conversion at 1.4 uA
     - 28.8
     - 35.3
     - 46.3
     - uA
     - extracted core, make supply_curve
   * - Code shift for a 10 mV VDDA step
     - 5 us before sampling, 10 nA
     - 4.3
     - 6.0
     - 8.0
     - LSB
     - extracted core
   * - Reference start-up
     - to 1 % of VPTAT and VTRIM, after a 1 us or 100 us supply ramp
     - 30.4
     - 37.3
     - 44.9
     - us
     - schematic
   * - Reference recovery after a supply dip
     - to 0.1 %, after 50 us at 1.0 V or 2 us at 0.9 V
     - 30.3
     - 46.5
     - 70.3
     - us
     - schematic
   * - DNL
     - worst of 30 DAC mismatch samples
     -
     - 0.09
     - 0.17
     - LSB
     - model, make dnl
   * - INL
     - worst of 30 DAC mismatch samples
     -
     - 0.08
     - 0.13
     - LSB
     - model, make dnl
   * - Noise at VA - VR
     - 1 Hz to 10 MHz, estimate from .noise
     - 0.38
     - 0.41
     - 0.50
     - LSB rms
     - extracted core, make noise
   * - Model against transistors at 1 uA
     -
     - 0.046
     - 0.197
     - 0.197
     - LSB
     - model and extracted core
   * - Model against transistors, 10 nA to 200 uA
     - seven currents
     -
     - 0.34
     - 0.92
     - LSB
     - model and extracted core, make transfer

VREF takes longer to settle within 0.1 %, which is about 0.5 LSB near the range ends.

Curves
------

.. figure:: transfer.png

   The code and the error of the expanded current over 86 dB at the three corners. Lines are the model at
   2,001 currents and circles are the transistor conversions of the accuracy benches.

The model and the transistors agree within 0.34 LSB at tt, 0.29 LSB at ss and 0.92 LSB at ff at the seven
currents of the accuracy benches (make transfer at commit aea54cb, ``doc/transfer.csv``). Over the whole range
the expanded current stays within -3.3 % to +2.0 % of the true current at tt and -1.4 % to +1.6 % at ff. At ss
the error grows toward 10 nA (-5.7 %), because the pnp arrays' recombination current, larger when cold, pulls
the code down. The sawtooth of about 1 % peak to peak is the quantization of the integer code.

.. figure:: dnl.png

   DNL and INL of the DAC through the model, with unit capacitor mismatch from a 30-sample run of the cdac.

Each of the 30 samples gives each bit's top-plate step in the cdac alone, with the kit's capacitor mismatch, at tt
(``make dnl`` at commit cdc8803, schematic cdac). The model turns the steps into capacitors and converts a sweep of
65,536 currents. The worst DNL over the 30 samples is +0.17 LSB at code 511 and the worst INL is -0.13 LSB, both
against the endpoint line. The typical figures in the table are the median of the samples' worst values, 0.09 LSB of
DNL and 0.08 LSB of INL, and no code is missing (``doc/dnl.csv``).

.. figure:: supply.png

   Analog supply current against VDDA at the three corners.

The supply current is 35.3 uA at tt and grows with temperature, because the bias currents come from the PTAT core,
to 46.3 uA at ff, 70 C and 1.98 V (``make supply_curve`` at commit d06592f, ``doc/supply.csv``). The specification's
40 uA is stated at tt, where it is met. The reference and input currents are not part of these figures.

.. figure:: logcore_layout.png

   The log core, 64.7 um by 38.9 um: both 14-device arrays in one common-centroid array with a ring of dummies.

.. figure:: dda_pairs_layout.png

   The DDA input pairs, 176.4 um by 184.8 um, each pair in its own n-well tied to its common source.

What is not shown
-----------------

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise row integrates the .noise output of the amplifier path (log core, DDA and references, with the P array as
load) from 1 Hz to 10 MHz at 10 nA, 1.4 uA and 200 uA, and divides it by the LSB at VA. ``make noise`` runs it
at tt, ss and ff, and the figures in the table come from its run at commit 099e6eb. The sampling
capacitors' kT/C (about 55 uV rms across both arrays, near 0.1 LSB) and the comparator's noise are not in it.

The DAC, the references, the amplifier's gain stage and the comparator are not drawn, so their figures come
from schematics with junction areas and estimated wire loads.

Limitations
-----------

These rows of the specification are not met, and each stands in the project's pending list with its best
figure and its recorded attempts:

- The DAC's MSB trial at the low end of the range is not settled to 0.1 LSB at the strobe at ff (5.00 LSB) and
  at 1.62 V (8.34 LSB at tt, 7.63 LSB at ff).
- Before trim, the spread of K between samples (0.61 % sigma) moves the slope, so the error of one part at 10 nA
  and 200 uA reaches 11 to 12 %. You must trim each part (see Production trim) to meet 6 % and 3 % there.
- After a trim at 27 C, 200 uA reads up to 3.28 % off at 70 C on 2 of the 30 samples, against 3 %. At 27 C the
  worst is 2.28 %.
- The 3 % stretch target at 10 nA is met at ff only, and a 10 mV supply step shortly before sampling shifts the
  code by several LSB, so keep VDDA quiet while the converter samples.
