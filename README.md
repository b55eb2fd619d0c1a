# burdenlog

burdenlog is a log-compressing current-sense ADC channel on SKY130 for the low-side driver of a motor-control
microcontroller. It converts a sense-FET replica current from 10 nA to 200 uA into a 10-bit code with a step of
about 1 %, and it is designed to draw at most 40 uA. Two matched pnp arrays turn the input current and a 1.4 uA
reference into VT ln(IIN/IREF), a differential difference amplifier (DDA) doubles it, and a differential SAR
converts it against a reference that is itself a multiple of VT, so VT cancels. Software expands the code with
one offset and one slope.

```
IIN  --+--[logcore: 14 pnp]--VSS                  dda_pairs + dda_gain, G = 2
       +-- IN  ------------------------------> pair 1: IN against FB ----+
IREF --+--[logcore: 14 pnp]--VSS                                        |--> VA = VR + 2 (IN - REF)
       +-- REF --+---------------------------> pair 2: VR against REF --+
                 +--> refbuf (VR follower) --> VR
ptat --VPTAT--> refbuf --> VREF (20 pF MIM)
  | IB1 IB2 IB3 bias currents
  v
cdac: P array samples VA, N array samples VR, top plates at VMID, then trials against VREF and VSS
  | TOPP, TOPN                                  ^ SAMPLE, SAMPLE_TOP, DP[9:0]
  v                                             |
comparator (StrongARM + SR latch) --COMP--> SAR logic (SystemVerilog, d_cosim) --> CODE[9:0], DONE
```

The code is `512 + 1024 (VA - VR) / (2 VREF)`. With VREF = K VT and K of about 10.4 the slope is set to
230 codes a decade at tt, 27 C. VR follows REF through its own buffer, so both DDA pairs stay near balance over
the whole range and their tail ratio drops out of the gain.

## State of the design

Every analog block is a first cut on transistors, and the whole circuit converts at tt, ss and ff with the SAR
logic running in ngspice through d_cosim. Nothing is drawn yet, so every figure below comes from the schematic.
Every row that is not met, and every part of the specification that is not built (the model, the logic's flow,
the layouts, the planted faults and the datasheet), is listed in `signoff/pending`, which CI prints.

## Results

The figures below come from the schematic, in the CI run of commit 620d1f1 (`signoff run
signoff/burdenlog.toml` inside `.ci/run`), and the simulations are deterministic, so later runs of the same
circuits give the same figures. A figure in bold is not met and is listed in
`signoff/pending`. Rows that the specification states at tt alone have no ss or ff figure.

| Row | Bench | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|---|
| function_typical, function | steps | at most 4 LSB | 0.59 | 0.67 | 1.15 | LSB |
| accuracy_10n | accuracy_low | at most 6 % | 1.36 | 3.31 | 0.62 | % |
| accuracy | accuracy | at most 3 % | 1.22 | 2.23 | 1.15 | % |
| slope_drift | slope | at most 0.6 % | 0.041 | 0.147 | 0.113 | % |
| bandwidth_10n (70 C) | bandwidth | at least 10 kHz | 24.7 | 23.0 | 26.6 | kHz |
| supply_current | supply | at most 40 uA | 33.5 |  |  | uA |
| dda_stability | dda_loop | at least 60 deg | 80.4 | 91.3 | 68.3 | deg |
| refbuf_stability | refbuf_loop | at least 60 deg | 82.8 | 83.4 | 81.9 | deg |
| ptat_startup | ptat_start | at most 50 us | 38.5 | 46.1 | 33.8 | us |
| fit_current | fit_check | at most 0.1 LSB | 0.0001 |  |  | LSB |
| accuracy_10n_stretch (stretch, unmet at ss) | accuracy_low | at most 3 % | 1.36 | **3.31** | 0.62 | % |
| dda_gain_error | dda_sweep | at most 0.1 % | 0.0036 | 0.0076 | 0.0124 | % |
| dda_loop_gain | dda_loop | at least 80 dB | 93.4 | 95.7 | 88.0 | dB |
| dda_loop_gain_ends | dda_sweep | at least 80 dB | 92.6 | 95.3 | 85.5 | dB |
| input_capacitance (70 C) | bandwidth | at most 5.2 pF | 2.28 | 2.32 | 2.25 | pF |
| cdac_settling | cdac_settle | at most 0.1 LSB | 0.0012 | 0.0100 | 0.0029 | LSB |
| mismatch_1u (worst of 30 samples) | mismatch | at most 8 % | 4.23 | | | % |
| dda_offset (sigma of 30 samples) | dda_offset | at most 0.39 mV | **0.429** | | | mV |
| comparator_offset (sigma of 30 samples) | comparator_offset | at most 0.48 mV | 0.365 | | | mV |
| logic_reset | sar_reset (RTL in Icarus) | 0 unknown outputs | 0 | | | |

model_agreement, logic_bench and the logic's flow rows have no bench yet and are pending. The crossings
outside CI, among them the recovery from IIN = 0, are in `doc/crossings.rst`.

## Set-up and use

The project needs ngspice 45 with Verilator for d_cosim, Icarus Verilog, Python 3 with pytest, the SKY130 kit
under `PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole circuit converting six currents from 100 nA to 200 uA at tt, which prints each code,
fractional code and reconstructed current:

    make convert

Run the tests (unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then calls `make test`. On this machine (8 cores) the
whole of `.ci/run` took 566 s on a clean clone with an empty HOME.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `burdenlog.spice` |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one a figure |
| `tools/` | fractional-code measurement, fit and figure extraction |
| `tests/` | unit tests of the tools, and the logic's reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `fit/` | the committed fit, generated by `make fit` |
| `doc/` | the design review table, the crossings outside CI, and a note on each design failure (`doc/notes/`) |

`make fit` regenerates `fit/burdenlog_fit.txt` from the fit bench at tt, and the fit_current row fails when the
committed file is more than 0.1 LSB out of date. `make crossings` runs the IIN = 0 recovery at 0 and 70 C, which
is too long for CI.
