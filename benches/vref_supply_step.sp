* VREF and VR after a 10 mV supply step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/logcore.spice
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice

* supply through the converter harness's 2 ohm source, stepped by 10 mV at 10 us
.param step_time=10u
vdd VDD_SOURCE VDD_STEP {vdd}
vsupplystep VDD_STEP 0 pwl(0 0 {step_time} 0 'step_time+100n' 10m)
rdd VDD_SOURCE VDD 2

* log core at the reference current
iin 0 IN dc 1u
cin IN 0 2p
iref 0 REF dc 1.4u
cref REF 0 1p
xlog IN REF 0 logcore

* reference path at the default trim word and VR follower as in the top level
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xktrim VDD 0 VPTAT VTRIM VDD 0 0 0 0 0 0 ktrim
xrefbuf VDD 0 IB2 VTRIM VREF refbuf
xvrbuf VDD 0 IB3 VR_INPUT VR refbuf

* VR follower input, moved to the top of REF's range for the well check
vvrinput VR_INPUT REF dc 0

* bias receivers of the amplifier and the comparator
xgainbias IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcompbias IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cdac bottom plates on each output
xload_ref VREF 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xload_vr VR 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

.control
save v(VDD) v(VPTAT) v(VTRIM) v(VREF) v(VR) v(REF) v(VR_INPUT)
+ v(xrefbuf.WELL) v(xrefbuf.TAIL) v(xvrbuf.WELL) v(xvrbuf.TAIL)
tran 20n 70u

* values just before the step, 5 us after it, and the largest excursion over the next 60 us
let before = 10u - 10n
let after = 15u
meas tran vtrim_before find v(VTRIM) at=$&before
meas tran vref_before find v(VREF) at=$&before
meas tran vr_before find v(VR) at=$&before
meas tran vtrim_after find v(VTRIM) at=$&after
meas tran vref_after find v(VREF) at=$&after
meas tran vr_after find v(VR) at=$&after
meas tran vref_high max v(VREF) from=$&before to=70u
meas tran vref_low min v(VREF) from=$&before to=70u
meas tran vdd_before find v(VDD) at=$&before
meas tran vdd_after find v(VDD) at=$&after
meas tran well_before find v(xrefbuf.WELL) at=$&before
meas tran well_after find v(xrefbuf.WELL) at=$&after

let vtrim_step_uv = 1e6*(vtrim_after - vtrim_before)
let vref_step_uv = 1e6*(vref_after - vref_before)
let vr_step_uv = 1e6*(vr_after - vr_before)
let vdd_step_mv = 1000*(vdd_after - vdd_before)
let well_step_uv = 1e6*(well_after - well_before)
let vref_peak_uv = 1e6*(vref_high - vref_before)
if vref_before - vref_low > vref_high - vref_before
  let vref_peak_uv = 1e6*(vref_low - vref_before)
end
let vref_change_uv = abs(vref_step_uv)
print vdd_step_mv well_step_uv vtrim_step_uv vr_step_uv vref_peak_uv
print vref_step_uv vref_change_uv

* check each pair's well against its tail, with the VR follower also at REF = 0.68 V
* A tail above its well would forward-bias the pair's sources into the well.
op
let well_margin_ref_mv = 1000*(v(xrefbuf.WELL) - v(xrefbuf.TAIL))
let well_margin_vr_mv = 1000*(v(xvrbuf.WELL) - v(xvrbuf.TAIL))
let well_below_vdd_mv = 1000*(v(VDD) - v(xrefbuf.WELL))
print well_margin_ref_mv well_margin_vr_mv well_below_vdd_mv
let shift = 0.68 - v(REF)
alter vvrinput dc = $&shift
op
let well_margin_vr_top_mv = 1000*(v(xvrbuf.WELL) - v(xvrbuf.TAIL))
let vr_top_input_v = v(VR_INPUT)
print well_margin_vr_top_mv vr_top_input_v
.endc
.end
