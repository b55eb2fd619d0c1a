* K trim steps over every word

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/ktrim.spice

* supply
vdd VDD 0 {vdd}

* PTAT current, VPTAT at tt over the untrimmed R2
* The current is copied from a reference string equal to the untrimmed R2, which sets it at every corner
* as the PTAT core does, and the default word must reproduce the reference's voltage.
bptat PTAT_SOURCE 0 v = 0.26787*(temper + 273.15)/300.15
vsense PTAT_SOURCE REFERENCE 0
xref1 REFERENCE ref1 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref2 ref1 ref2 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref3 ref2 ref3 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref4 ref3 ref4 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref5 ref4 ref5 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref6 ref5 ref6 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref7 ref6 ref7 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref8 ref7 ref8 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref9 ref8 ref9 0 sky130_fd_pr__res_high_po w=1.41 l=117
xref10 ref9 ref10 0 sky130_fd_pr__res_high_po w=1.41 l=58.5
xref11 ref10 0 0 sky130_fd_pr__res_high_po w=1.41 l=14.625
fptat 0 VPTAT vsense 1

* trim word, one source a bit
vtrim_k6 K6_SOURCE 0 0
vtrim_k5 K5_SOURCE 0 0
vtrim_k4 K4_SOURCE 0 0
vtrim_k3 K3_SOURCE 0 0
vtrim_k2 K2_SOURCE 0 0
vtrim_k1 K1_SOURCE 0 0
vtrim_k0 K0_SOURCE 0 0
rtrim_k6 K6_SOURCE TRIM_K6 1k
rtrim_k5 K5_SOURCE TRIM_K5 1k
rtrim_k4 K4_SOURCE TRIM_K4 1k
rtrim_k3 K3_SOURCE TRIM_K3 1k
rtrim_k2 K2_SOURCE TRIM_K2 1k
rtrim_k1 K1_SOURCE TRIM_K1 1k
rtrim_k0 K0_SOURCE TRIM_K0 1k

xktrim VDD 0 VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0 ktrim

.control
let trim = vector(128)
let taps = vector(128)

* read the rail for the word's high level
op
set rail = $&v(VDD)
destroy all

* solve every word
let word = 0
while word < 128
  let high = $rail
  let level6 = high*(floor(word/64) - 2*floor(word/128))
  let level5 = high*(floor(word/32) - 2*floor(word/64))
  let level4 = high*(floor(word/16) - 2*floor(word/32))
  let level3 = high*(floor(word/8) - 2*floor(word/16))
  let level2 = high*(floor(word/4) - 2*floor(word/8))
  let level1 = high*(floor(word/2) - 2*floor(word/4))
  let level0 = high*(word - 2*floor(word/2))
  alter vtrim_k6 dc = $&level6
  alter vtrim_k5 dc = $&level5
  alter vtrim_k4 dc = $&level4
  alter vtrim_k3 dc = $&level3
  alter vtrim_k2 dc = $&level2
  alter vtrim_k1 dc = $&level1
  alter vtrim_k0 dc = $&level0
  op

  * keep VTRIM and the tap that the lowest bit selects
  let fine = word - 2*floor(word/2)
  let selected = (fine eq 1)*v(xktrim.tap0) + (fine eq 0)*v(VPTAT)
  let trim[word] = v(VTRIM)
  let taps[word] = selected
  if word = 64
    set reference = $&v(REFERENCE)
    let switch = (v(xktrim.coarse6) - v(xktrim.coarse5))/i(vsense)
    set switch = $&switch
  end
  destroy all
  let word = word + 1
end

* steps and leakage against the default tap, K falling as the word rises
let default = trim[64]
let trim_step_max_pct = 100*(trim[0] - trim[1])/default
let trim_step_min_pct = trim_step_max_pct
let trim_leakage_pct = 0
let step_max_word = 0
let step_min_word = 0
let word = 1
while word < 127
  let step = 100*(trim[word] - trim[word + 1])/default
  if step > trim_step_max_pct
    let trim_step_max_pct = step
    let step_max_word = word
  end
  if step < trim_step_min_pct
    let trim_step_min_pct = step
    let step_min_word = word
  end
  let word = word + 1
end
let word = 0
while word < 128
  let leakage = 100*abs(trim[word] - taps[word])/taps[word]
  if leakage > trim_leakage_pct
    let trim_leakage_pct = leakage
  end
  let word = word + 1
end

* range each way from the default word
let trim_low_pct = 100*(default - trim[127])/default
let trim_high_pct = 100*(trim[0] - default)/default
let trim_range_pct = trim_low_pct
if trim_high_pct < trim_range_pct
  let trim_range_pct = trim_high_pct
end

* default word against the untrimmed R2
let trim_default_error_pct = 100*(default/$reference - 1)
let trim_default_v = default
let trim_switch_ohm = $switch
print step_max_word step_min_word trim_default_v trim_switch_ohm
print trim_default_error_pct trim_leakage_pct
print trim_low_pct trim_high_pct trim_range_pct
print trim_step_max_pct trim_step_min_pct
.endc
.end
