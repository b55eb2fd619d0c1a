* refbuf follower loop gain

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/refbuf.spice

* supply
vdd VDD 0 {vdd}

* PTAT bias, 1 uA at 27 C
bbias_ref 0 IBIAS_REF i = 1u*(temper + 273.15)/300.15
bbias_vr 0 IBIAS_VR i = 1u*(temper + 273.15)/300.15

* VREF case, VTRIM from the trim string's source resistance and its decoupling
* VTRIM is 0.269 V at 27 C and follows absolute temperature.
bptat VIN_REF_PTAT 0 v = 0.269*(temper + 273.15)/300.15
vin_ref VIN_REF_SOURCE VIN_REF_PTAT dc 0 ac 1
rin_ref VIN_REF_SOURCE VIN_REF 270k
xcptat1 VIN_REF 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcptat2 VIN_REF 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcptat3 VIN_REF 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcptat4 VIN_REF 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xref VDD 0 IBIAS_REF VIN_REF VREF refbuf

* VR case, log core REF source resistance
vin_vr VIN_VR_SOURCE 0 dc 0.6 ac 1
rin_vr VIN_VR_SOURCE VIN_VR 20k
xvr VDD 0 IBIAS_VR VIN_VR VR refbuf

* cdac bottom plates on each output
xload_ref VREF 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xload_vr VR 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

.control
save v(VIN_REF) v(VREF) v(VIN_VR) v(VR) i(vdd)

* offsets and current at the operating point
op
let offset_ref_mv = 1000*(v(VREF) - v(VIN_REF))
let offset_vr_mv = 1000*(v(VR) - v(VIN_VR))
let current_each_ua = -1e6*i(vdd)/2
print offset_ref_mv offset_vr_mv current_each_ua

* sweep REF over its range at all corners, 0.52 to 0.68 V
dc vin_vr 0.52 0.68 0.01
let offset_vr_worst_mv = vecmax(abs(1000*(v(VR) - v(VIN_VR))))
print offset_vr_worst_mv

* The feedback closes inside the cell on VOUT, so the loop gain is
* recovered from the unity follower response as T = H/(1 - H).
ac dec 40 10 100meg
let hold_ref = v(VREF)/v(VIN_REF)
let hold_vr = v(VR)/v(VIN_VR)
let loop_ref = hold_ref/(1 - hold_ref)
let loop_vr = hold_vr/(1 - hold_vr)
let loopdb_ref = db(loop_ref)
let loopdb_vr = db(loop_vr)
let loopdeg_ref = 180/pi*cph(loop_ref)
let loopdeg_vr = 180/pi*cph(loop_vr)

* figures, failing values unless measured
let unity_ref_hz = 0
let unity_vr_hz = 0
let phase_ref_deg = -180
let phase_vr_deg = -180
meas ac unity_ref_hz when loopdb_ref=0 fall=1
meas ac phase_ref_deg find loopdeg_ref when loopdb_ref=0 fall=1
meas ac unity_vr_hz when loopdb_vr=0 fall=1
meas ac phase_vr_deg find loopdeg_vr when loopdb_vr=0 fall=1
let margin_ref_deg = 180 + phase_ref_deg
let margin_vr_deg = 180 + phase_vr_deg
let loop_gain_ref_db = loopdb_ref[0]
let loop_gain_vr_db = loopdb_vr[0]
print margin_ref_deg margin_vr_deg loop_gain_ref_db loop_gain_vr_db

* report the worse case
let phase_margin_deg = margin_ref_deg
let unity_khz = unity_ref_hz/1000
if margin_vr_deg < margin_ref_deg
  let phase_margin_deg = margin_vr_deg
  let unity_khz = unity_vr_hz/1000
end
print phase_margin_deg
print unity_khz
.endc
.end
