# burdenlog

burdenlog is a log-compressing current-sense ADC channel on SKY130 for the low-side driver of a motor-control
microcontroller. It converts a sense-FET replica current from 10 nA to 200 uA into a 10-bit code with a step of
about 1 %, and it draws at most 40 uA at tt, 1.8 V and 27 C (46.3 uA at ff, 1.98 V and 70 C in `make supply_curve`
at commit d06592f). Two matched pnp arrays turn the input current and a 1.4 uA reference into VT ln(IIN/IREF), a
differential difference amplifier (DDA) doubles it, and a differential SAR converts it against a reference that is
itself a multiple of VT, so VT cancels. Software expands the code with one offset and one slope.

```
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
comparator (preamplifier, StrongARM, SR latch) --COMP--> SAR logic (SystemVerilog, d_cosim) --> CODE[9:0], DONE
```

The code is `512 + 1024 (VA - VR) / (2 VREF)`. With VREF = K VT and K of about 10.36 the slope is 231 codes a
decade at tt, 27 C. VR follows REF through its own buffer, so both DDA pairs stay near balance over the whole
range and their tail ratio drops out of the gain.

## Conversion

One conversion takes 50 cycles of the 1 MHz clock. The arrays track VA and VR for 16 cycles, the top plates
open at cycle 16 and the bottom plates half a cycle later, and each of the ten trials takes three cycles. The
logic loads CODE and raises DONE at cycle 49. In the first half of cycle 49 it raises PRECHARGE and sets every
DP bit, so the P array rests on VREF and the N array on about 0.64 V (its bits 9 and 5 on VMID, the rest on VSS)
before tracking starts. The arrays then take little charge from VA and VR, which would otherwise reach IN
through pair 1 and spoil the tracking at 10 nA.

In reset every logic output is low, so the arrays do not track, and the first conversion after reset can read
several LSB high at 10 nA. Discard it. The benches hold the arrays tracking until the logic's first falling
clock edge and judge the second conversion of each run (`doc/notes/first_conversion.rst`).

With IIN = 0 the input node falls toward 0 V. From 0.1 V, the first good code at 10 nA is the tenth conversion
(500 us) at 0 C and the seventh at 70 C. From 0 V the recovery at 10 nA is slower, and a conversion 600 us after
the current returns still fails at tt and 27 C (`doc/crossings.rst`).

Software expands a code as `I = IREF 10^((code - offset - part_offset) / slope)` with the constants of
`fit/burdenlog_fit.txt`, taken from fractional codes at 100 nA and 100 uA at tt, 27 C, and the part's own offset
constant from its production trim.

## Production trim

K = VREF / VT sets the slope, and its spread between parts moves the range ends by several percent before trim.
Each part is trimmed once at test, at 27 C and 1.8 V, from averaged conversions of 100 nA and 100 uA. The tester
sets the 7-bit TRIM_K word, which selects a tap of R2 in the ktrim block so that K falls by 0.08 % a step, from
the measured slope, repeats the measurement once at the new word, and then stores the part's offset, the mean
distance of its two codes from the typical fit, as a constant for software. The datasheet gives the procedure.

The trim bench follows that procedure on each of the 30 mismatch samples, with the codes of the analog path's
operating points (511 + 512 (VA - VR) / VREF) for the tester's search. It then converts the trimmed sample at
10 nA and 200 uA at 0, 27 and 70 C, takes those codes from the conversions, and moves the 1 uA operating point by
the mean shift of the two conversions at its temperature. An operating point counts only where the reference
path's slow nodes show a settled state, and one that is refused is solved again at 1.001 and then 0.999 times its
current (`doc/notes/trim_points_false_op.rst`). The bench stands apart from the mismatch bench, so a failed
search fails only the trim rows of its sample.

The offset is a stored constant rather than a TRIM_OFS word on the macro. An analog offset trim would have to
inject a charge into the DAC or a current beside IREF, which adds a block with its own mismatch, drift and
settling to the most sensitive nodes of the converter, while software already applies an offset in every
expansion. The constant costs no silicon, has no step size, and a part's untrimmed offset of a few LSB keeps
10 nA and 200 uA well inside codes 0 to 1023.

## Blocks

| Block | File | Drawn | Notes |
|---|---|---|---|
| logcore | `spice/logcore.spice` | yes, `layout/logcore.tcl` | 2 x 14 pnp_05v5_W3p40L3p40 in one common-centroid array with a ring of 32 dummies |
| dda_pairs | `spice/dda_pairs.spice` | yes, `layout/dda_pairs.tcl` | two pfet_01v8_lvt pairs, each in its own n-well tied to its common source, sides interleaved, dummy fingers at the row ends |
| dda_gain | `spice/dda_gain.spice` | no | tails from one cascoded mirror, folded-cascode summing load, Miller output stage, 1 MOhm feedback strings |
| ptat | `spice/ptat.spice` | no | 1 : 24 delta-VBE core in a 5 x 5 centroid, source-degenerated cascoded mirror, start-up that draws nothing once started, four bias outputs |
| ktrim | `spice/ktrim.spice` | no | R2 as a string of 0.08 % steps with a 7-bit tap selector (TRIM_K[6:0]), 15 pF on the tap |
| refbuf | `spice/refbuf.spice` | no | follower with 15 pF, used twice (VREF and VR), pair wells on a filtered node whose start-up switch re-arms on every supply recovery |
| cdac | `spice/cdac.spice` | no | two arrays of 1024 cap_mim_m3_1 units with bottom-plate sampling and precharge, generated by `tools/gen_cdac.py` |
| comparator | `spice/comparator.spice` | no | resistor-loaded preamplifier with a 1 uA tail from IB4, then a StrongARM and an SR latch |

Note that the reference buffer departs from the specification's five-transistor OTA. It has pfet cascodes on its
pair and a low-voltage cascode mirror, because the plain follower's offset changed with its output voltage and
drifted the code slope by 0.67 % over 0 to 70 C against the 0.6 % of slope_drift (`doc/notes/refbuf_offset_drift.rst`).

The converter's supply must be quiet while it converts. A 10 mV step of VDDA 5 us before the sampling edge
shifts the code by +6.0 LSB at 10 nA at tt and by +8.0 LSB at ss, in the CI run of commit d546232
(supply_step_shift, a stretch row of 1 LSB that is not met, `doc/notes/supply_step_shift.rst`).

## State of the design

The whole circuit converts on transistors at tt, ss and ff with the SAR logic running in ngspice through d_cosim.
The log core and the DDA input pairs are drawn in Magic Tcl, pass DRC and LVS in their own configurations
(`signoff/logcore.toml`, `signoff/dda_pairs.toml`), and every bench of `signoff/burdenlog.toml` simulates their
extracted netlists with the rest as schematic. The pairs' extraction is simulated with its parallel fingers merged
into one device a side, and the log core's without its 32 dummies, whose three terminals all sit on VSS
(`tools/merge_fingers.py`).

A real-number SystemVerilog model (`rtl/burdenlog_model.sv`) runs the real SAR logic around the log core's
Gummel-Poon law, the DDA's gain and offset, VREF = K VT with K set by the TRIM_K word, the part's offset constant,
both DAC arrays as unit capacitors with their top-plate parasitics, and the comparator's offset. The model bench
fits these parameters from block runs of the extracted core and the schematics at each corner, converts 1 uA in the
model and on the transistors in the same run, and prints their distance (model_agreement). The SAR logic has a
self-checking bench around the model (`tests/logic/sar_bench_tb.sv`) and goes through Yosys and the stock OpenROAD
flow to sky130_fd_sc_hd by one script (`flow/run.sh`). Six faults are planted, each a patch on a copy of the
project (`tests/faults/`) and each caught by its row: a dummy tie dropped in the log core's layout (LVS), a
feedback string one unit short (dda_gain_error), the gates of TRIM_K6 and TRIM_K5 swapped in ktrim, so that the
default word selects a tap 2.6 % of K away (fit_current), a TRIM_K bit on the wrong tap (trim_monotonic), refbuf's
re-arm device with its gate on VSS (vref_dip_recovery), and a trial window one cycle short in the logic
(logic_bench).

The datasheet (`doc/datasheet.rst`) gives the pins, the timing, the characteristics over the supply and
temperature ranges and the main curves. Every row that is not met is listed in `signoff/pending`, which CI
prints.

## Results

The figures below come from the schematic with the log core and the DDA pairs extracted, in the CI run of
commit d546232 (`signoff run` on each configuration inside `.ci/run` on a clean clone). An accuracy figure is the
worst of |fractional code - fit| + 0.5 LSB at its points, turned into percent of current, and every judged
conversion follows a real conversion at the same current. A figure in bold is not met and is listed in
`signoff/pending`. Rows that are stated at tt alone have no ss or ff figure. The mismatch and trim rows are
judged on all 30 samples, and the trim rows at 0, 27 and 70 C on each sample.

| Row | Bench | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|---|
| function_typical, function | steps | at most 4 LSB | 0.05 | 0.05 | 1.05 | LSB |
| accuracy_10n | accuracy_low | at most 6 % | 3.99 | 5.85 | 2.07 | % |
| accuracy | accuracy | at most 3 % | 1.92 | 2.14 | 1.63 | % |
| slope_drift | slope | at most 0.6 % | 0.018 | 0.023 | 0.065 | % |
| bandwidth_10n (70 C) | bandwidth | at least 10 kHz | 23.9 | 22.3 | 25.6 | kHz |
| supply_current | supply | at most 40 uA | 35.7 |  |  | uA |
| mismatch_1u (worst of 30 samples) | mismatch | at most 8 % | 3.77 | | | % |
| dda_stability | dda_loop | at least 60 deg | 75.8 | 86.4 | 63.9 | deg |
| refbuf_stability | refbuf_loop | at least 60 deg | 83.2 | 83.9 | 82.4 | deg |
| ptat_startup | ptat_start | at most 50 us | 37.3 | 44.9 | 30.4 | us |
| logic_reset | sar_reset (RTL in Icarus) | 0 unknown outputs | 0 | | | |
| accuracy_10n_stretch (stretch) | accuracy_low | at most 3 % | **3.99** | **5.85** | 2.07 | % |
| fit_current | fit_check | at most 0.1 LSB | 0.0005 |  |  | LSB |
| tracking_10n | accuracy_low | at most 0.5 LSB | 0.20 | 0.19 | 0.43 | LSB |
| supply_step_shift (stretch) | supply_step | at most 1 LSB | **5.98** | **8.00** | **4.32** | LSB |
| vref_supply_step (stretch) | vref_supply_step | at most 100 uV | **257** | **395** | **234** | uV |
| vref_dip_recovery | vref_dip_recovery | at most 100 us | 46.5 | 70.3 | 30.3 | us |
| dda_gain_error | dda_sweep | at most 0.1 % | 0.0036 | 0.0075 | 0.0124 | % |
| dda_loop_gain | dda_loop | at least 80 dB | 93.4 | 95.7 | 88.0 | dB |
| dda_loop_gain_ends | dda_sweep | at least 80 dB | 92.6 | 95.3 | 85.5 | dB |
| input_capacitance (70 C) | bandwidth | at most 5.2 pF | 2.43 | 2.48 | 2.40 | pF |
| cdac_settling | cdac_settle | at most 0.1 LSB | 0.079 | 0.051 | **5.00** | LSB |
| cdac_settling_low_supply (1.62 V) | cdac_settle | at most 0.1 LSB | **8.34** | 0.051 | **7.63** | LSB |
| mismatch_10n (worst of 30 samples) | mismatch | at most 6 % | **11.2** | | | % |
| mismatch_200u (worst of 30 samples) | mismatch | at most 3 % | **12.1** | | | % |
| trimmed_10n (worst of 30 samples over 0, 27, 70 C) | trim | at most 6 % | 5.23 | | | % |
| trimmed_1u (the same) | trim | at most 3 % | 1.33 | | | % |
| trimmed_200u (the same) | trim | at most 3 % | **3.28** | | | % |
| trim_agreement (worst of 30 samples over 0, 27, 70 C) | trim | at most 0.5 LSB | **0.71** | | | LSB |
| trim_word_in_range (samples clipped) | trim | 0 | 0 | | | |
| trim_step, trim_monotonic (smallest step) | ktrim_steps | at most 0.1 %, at least 0.02 % | 0.0801, 0.0798 | 0.0801, 0.0796 | 0.0824, 0.0794 | % |
| trim_range | ktrim_steps | at least 4.7 % | 5.04 | 5.04 | 5.04 | % |
| dda_offset (sigma of 30 samples) | dda_offset | at most 0.39 mV | 0.374 | | | mV |
| comparator_offset at 0.62 V and 1.02 V (sigma of 30 samples) | comparator_offset | at most 0.48 mV | 0.246, 0.246 | | | mV |

The trimmed samples chose words 44 to 76. trim_agreement is at most 0.21 LSB at 0 and 27 C and 0.52 to 0.71 LSB
at 70 C, where a 10 nA conversion reads 1.03 to 1.28 LSB below its operating point. The trimmed figures take the
range ends from conversions, so they do not rest on that agreement (`doc/notes/trim_conversions_70c.rst`). Both
trimmed_200u misses are at 70 C, and at 27 C the worst is 2.28 %. The mismatch samples differ from those of
earlier runs, because the draws follow the netlist and refbuf gained devices.

The drawn blocks' own configurations judge them alone, extracted:

| Row | Configuration | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|---|
| logcore_input_capacitance | logcore | at most 0.3 pF | 0.239 | 0.252 | 0.223 | pF |
| logcore_balance | logcore | at most 50 uV | 0.00001 | 0.000003 | 0.000003 | uV |
| pair1_input_capacitance | dda_pairs | at most 0.3 pF | 0.160 | 0.155 | 0.202 | pF |
| pair1_systematic_offset, pair2_systematic_offset | dda_pairs | at most 0.025 mV | 0.000 | 0.000 | 0.000 | mV |

The model and the logic are judged in the same configuration:

| Row | Bench | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|---|
| model_agreement (model against the extracted core at 1 uA) | model | at most 3 LSB | 0.197 | 0.192 | 0.046 | LSB |
| logic_bench | sar_bench (RTL and model in Icarus) | 0 failures | 0 | | | |
| logic_route | sar_flow | 0 violations | 0 | | | |
| logic_setup_slack (slow and fast corners) | sar_flow | at least 0 ns | 17.78 | | | ns |
| logic_hold_slack (slow and fast corners) | sar_flow | at least 0 ns | 0.291 | | | ns |
| logic_derate | sar_flow | at least 5 % | 5.0 | | | % |

The crossings outside CI, among them the recovery from IIN = 0, are in `doc/crossings.rst`.

## Layouts

| Block | Size | Picture |
|---|---|---|
| logcore | 64.7 x 38.9 um | `doc/logcore_layout.png` |
| dda_pairs | 176.4 x 184.8 um | `doc/dda_pairs_layout.png` |

`make layout` draws both into `build/layout/`, and `layout/plot_layout.py` makes the pictures.

## Set-up and use

The project needs ngspice 45 with Verilator for d_cosim, Icarus Verilog, Magic and netgen, Yosys and
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest and NumPy (matplotlib for the records outside CI),
the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole circuit converting six currents from 200 uA down to 100 nA at tt, which prints each
code, fractional code and reconstructed current:

    make convert

Run the tests (unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then calls `make test`. CI stops at 120 minutes, and a CI
machine may have only two cores, so the run must stay within 150 CPU-minutes (user + sys of `time bash .ci/run`)
on the slowest machine met. It does not yet. A clean clone of commit d546232 with an empty HOME took 2383 s of
wall time and 281 CPU-minutes (278 user, 3 sys) on an AMD EPYC (family 25, model 1, as `lscpu` names it, 8
virtual cores under KVM). It ended with SIGNOFF OPEN for burdenlog, every failure on the pending list, and
SIGNOFF PASS for logcore and dda_pairs. Summed over its runs, the trim bench took about 139 of those minutes and
the mismatch bench 55. The slowest machine met, whose processor was not recorded, took about 2.5 times the CPU of this one for
the same 10 nA conversion deck, so the run would need about 700 CPU-minutes there. The figure stands in
`signoff/pending` as ci_cpu_minutes, and `doc/notes/ci_time.rst` gives each lever's effect as ngspice's counts.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `burdenlog.spice` |
| `layout/` | Magic Tcl scripts of the drawn blocks and the layout plotter |
| `rtl/` | SAR logic, its d_cosim wrapper and the real-number model |
| `flow/` | the SAR logic's OpenROAD configuration, constraints and run script |
| `benches/` | ngspice testbenches, one a figure, the model bench's block decks (`benches/model/`) and the model's harnesses |
| `tools/` | fractional-code measurement, fit, figure extraction, DAC generator, finger merge, model bench and the records' scripts |
| `tests/` | unit tests of the tools, the logic's bench, reset and timing tests, inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configurations, the locked limits, the pending list, and the crossings and records configurations |
| `fit/` | the committed fit, generated by `make fit` |
| `doc/` | the datasheet with its curves and tables, the design review table, the crossings outside CI, and a note on each design failure (`doc/notes/`) |

`make fit` regenerates `fit/burdenlog_fit.txt` from the fit bench at tt, and the fit_current row fails when the
committed file is more than 0.1 LSB out of date. `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges and the recovery to 10 nA from 0.1 V, which are too long for CI, and
`doc/crossings.rst` records the results.

Three records are made outside CI and committed with their generators named in them. `make transfer` runs the
model bench and the accuracy benches at tt, ss and ff and writes the model's transfer at 2,001 currents from
10 nA to 200 uA with the transistor points (`doc/transfer.csv`, `doc/transfer.png`). `make dnl` measures each
bit of the cdac in a 30-sample mismatch run (`signoff/records/records.toml`) and writes the DNL and INL through
the model (`doc/dnl.csv`, `doc/dnl.png`). `make supply_curve` runs the supply bench at each corner and VDDA
(`doc/supply.csv`, `doc/supply.png`), and `make noise` gives the datasheet's noise estimate from .noise at each
corner. `make flow` runs the SAR logic's flow alone.
