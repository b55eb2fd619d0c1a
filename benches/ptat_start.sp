* PTAT start-up from a discharged supply

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice

* slow supply ramp, 100 us
vsupply_slow SUPPLY_SLOW 0 pwl(0 0 100u {vdd})
rsupply_slow SUPPLY_SLOW VDD_SLOW 10
xptat_slow VDD_SLOW 0 VPTAT_SLOW IB1_SLOW IB2_SLOW IB3_SLOW IB4_SLOW ptat
xgain_slow IB1_SLOW IB1_SLOW 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvr_slow IB3_SLOW IB3_SLOW 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcomp_slow IB4_SLOW IB4_SLOW 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim_slow VDD_SLOW 0 VPTAT_SLOW VTRIM_SLOW VDD_SLOW 0 0 0 0 0 0 ktrim
xrefbuf_slow VDD_SLOW 0 IB2_SLOW VTRIM_SLOW VREF_SLOW refbuf

* fast supply ramp, 1 us
vsupply_fast SUPPLY_FAST 0 pwl(0 0 1u {vdd})
rsupply_fast SUPPLY_FAST VDD_FAST 10
xptat_fast VDD_FAST 0 VPTAT_FAST IB1_FAST IB2_FAST IB3_FAST IB4_FAST ptat
xgain_fast IB1_FAST IB1_FAST 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvr_fast IB3_FAST IB3_FAST 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcomp_fast IB4_FAST IB4_FAST 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim_fast VDD_FAST 0 VPTAT_FAST VTRIM_FAST VDD_FAST 0 0 0 0 0 0 ktrim
xrefbuf_fast VDD_FAST 0 IB2_FAST VTRIM_FAST VREF_FAST refbuf

* thermal voltage at the run's temperature
bthermal THERMAL 0 v = 8.617e-5*(temper + 273.15)
rthermal THERMAL 0 1meg

.control
save v(VPTAT_SLOW) v(VPTAT_FAST) v(VTRIM_SLOW) v(VTRIM_FAST) v(VREF_SLOW) v(VREF_FAST) v(THERMAL)
+ i(vsupply_slow) i(vsupply_fast)

* start every node discharged, so the core begins with no current
tran 0.1u 400u uic

* final values at the end of the run
let last = length(time) - 1
let final_slow = v(VPTAT_SLOW)[last]
let final_fast = v(VPTAT_FAST)[last]
let final_trim_slow = v(VTRIM_SLOW)[last]
let final_trim_fast = v(VTRIM_FAST)[last]
let expected = 10.4*v(THERMAL)[last]
let idd_slow = -i(vsupply_slow)[last]

* last exit from the 1 % band, then time after each ramp's end
* VTRIM settles after VPTAT through the decoupling, so both are judged.
let band_slow = abs(v(VPTAT_SLOW) - final_slow) - 0.01*final_slow
let band_fast = abs(v(VPTAT_FAST) - final_fast) - 0.01*final_fast
let band_trim_slow = abs(v(VTRIM_SLOW) - final_trim_slow) - 0.01*final_trim_slow
let band_trim_fast = abs(v(VTRIM_FAST) - final_trim_fast) - 0.01*final_trim_fast
meas tran exit_slow when band_slow=0 cross=last
meas tran exit_fast when band_fast=0 cross=last
meas tran exit_trim_slow when band_trim_slow=0 cross=last
meas tran exit_trim_fast when band_trim_fast=0 cross=last
let settle_slow_us = (exit_slow - 100u)*1e6
let settle_fast_us = (exit_fast - 1u)*1e6
let settle_trim_slow_us = (exit_trim_slow - 100u)*1e6
let settle_trim_fast_us = (exit_trim_fast - 1u)*1e6
if settle_slow_us < 0
  let settle_slow_us = 0
end
if settle_fast_us < 0
  let settle_fast_us = 0
end
if settle_trim_slow_us < 0
  let settle_trim_slow_us = 0
end
if settle_trim_fast_us < 0
  let settle_trim_fast_us = 0
end

* a core stuck off or in a wrong state fails the figure
let settle_us = settle_slow_us
if settle_fast_us > settle_us
  let settle_us = settle_fast_us
end
if settle_trim_slow_us > settle_us
  let settle_us = settle_trim_slow_us
end
if settle_trim_fast_us > settle_us
  let settle_us = settle_trim_fast_us
end
let error_slow = abs(final_slow/expected - 1)
let error_fast = abs(final_fast/expected - 1)
let error_trim_slow = abs(final_trim_slow/expected - 1)
let error_trim_fast = abs(final_trim_fast/expected - 1)
if error_slow > 0.05
  let settle_us = 1000
end
if error_fast > 0.05
  let settle_us = 1000
end
if error_trim_slow > 0.05
  let settle_us = 1000
end
if error_trim_fast > 0.05
  let settle_us = 1000
end

let vptat_final_v = final_slow
let vptat_fast_final_v = final_fast
let vtrim_final_v = final_trim_slow
let vtrim_fast_final_v = final_trim_fast
let vptat_expected_v = expected
let idd_ua = idd_slow*1e6
let vref_final_v = v(VREF_SLOW)[last]
print settle_slow_us settle_fast_us settle_trim_slow_us settle_trim_fast_us
print vptat_final_v vptat_fast_final_v vtrim_final_v vtrim_fast_final_v vptat_expected_v vref_final_v idd_ua
print settle_us
.endc
.end
