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

The log core, the DDA, the comparator and the SAR logic exist as first cuts. The DAC, the PTAT core and the
reference buffer are not built yet, so the whole circuit does not convert yet and none of the whole-circuit rows
has a figure. Every row that is not met, and every part of the specification that is not built, is listed in
`signoff/pending`, which CI prints.

## Results

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| logic_reset | 0 unknown outputs | 0 (105 checks) | RTL in Icarus | `signoff sim signoff/burdenlog.toml sar_reset` |
| function_typical, function | 4 LSB | not measured, whole circuit incomplete | schematic | steps |
| accuracy_10n, accuracy | 6 %, 3 % | not measured, whole circuit incomplete | schematic | accuracy_low, accuracy |
| slope_drift | 0.6 % | not measured, whole circuit incomplete | schematic | slope |
| mismatch_1u | 8 % | not measured, whole circuit incomplete | schematic | mismatch |
| supply_current | 40 uA | not measured, whole circuit incomplete | schematic | supply |
| refbuf_stability, ptat_startup | 60 deg, 50 us | not measured, blocks not built | schematic | refbuf_loop, ptat_start |

## Set-up and use

The project needs ngspice 45 with Verilator for d_cosim, Icarus Verilog, Python 3 with pytest, the SKY130 kit
under `PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole circuit converting six currents from 100 nA to 200 uA at tt, which prints each code,
fractional code and reconstructed current:

    make convert

Run the tests (unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `burdenlog.spice` |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one a figure |
| `tools/` | fractional-code measurement, fit and figure extraction |
| `tests/` | unit tests of the tools, and the logic's reset test |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |

`make fit` regenerates `fit/burdenlog_fit.txt` from the fit bench at tt, and the fit_current row fails when the
committed file is more than 0.1 LSB out of date. `make crossings` runs the IIN = 0 recovery at 0 and 70 C, which
is too long for CI.
