* VREF recovery after a supply dip and a glitch

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice

* disturbance timing, 1 us edges
* The dip holds 1.0 V for 50 us and the glitch 0.9 V for 2 us, and each supply returns at the end of its up edge.
.param start=30u edge=1u
.param dip_level=1.0 dip_hold=50u
.param glitch_level=0.9 glitch_hold=2u
.param dip_return='start + edge + dip_hold + edge'
.param glitch_return='start + edge + glitch_hold + edge'

* three supplies through the converter harness's 2 ohm source
* The clean copy gives the undisturbed VREF at every instant.
vdd_clean VDD_CLEAN_SOURCE 0 {vdd}
rdd_clean VDD_CLEAN_SOURCE VDD_CLEAN 2
vdd_dip VDD_DIP_SOURCE 0 pwl(0 {vdd} {start} {vdd} 'start + edge' {dip_level}
+ 'start + edge + dip_hold' {dip_level} {dip_return} {vdd})
rdd_dip VDD_DIP_SOURCE VDD_DIP 2
vdd_glitch VDD_GLITCH_SOURCE 0 pwl(0 {vdd} {start} {vdd} 'start + edge' {glitch_level}
+ 'start + edge + glitch_hold' {glitch_level} {glitch_return} {vdd})
rdd_glitch VDD_GLITCH_SOURCE VDD_GLITCH 2

* undisturbed reference path, trim at the default word 64
xptat_clean VDD_CLEAN 0 VPTAT_CLEAN IB1_CLEAN IB2_CLEAN IB3_CLEAN IB4_CLEAN ptat
xgain_clean IB1_CLEAN IB1_CLEAN 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvr_clean IB3_CLEAN IB3_CLEAN 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcomp_clean IB4_CLEAN IB4_CLEAN 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim_clean VDD_CLEAN 0 VPTAT_CLEAN VTRIM_CLEAN VDD_CLEAN 0 0 0 0 0 0 ktrim
xrefbuf_clean VDD_CLEAN 0 IB2_CLEAN VTRIM_CLEAN VREF_CLEAN refbuf
xload_clean VREF_CLEAN 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* reference path through the dip
xptat_dip VDD_DIP 0 VPTAT_DIP IB1_DIP IB2_DIP IB3_DIP IB4_DIP ptat
xgain_dip IB1_DIP IB1_DIP 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvr_dip IB3_DIP IB3_DIP 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcomp_dip IB4_DIP IB4_DIP 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim_dip VDD_DIP 0 VPTAT_DIP VTRIM_DIP VDD_DIP 0 0 0 0 0 0 ktrim
xrefbuf_dip VDD_DIP 0 IB2_DIP VTRIM_DIP VREF_DIP refbuf
xload_dip VREF_DIP 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* reference path through the glitch
xptat_glitch VDD_GLITCH 0 VPTAT_GLITCH IB1_GLITCH IB2_GLITCH IB3_GLITCH IB4_GLITCH ptat
xgain_glitch IB1_GLITCH IB1_GLITCH 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvr_glitch IB3_GLITCH IB3_GLITCH 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcomp_glitch IB4_GLITCH IB4_GLITCH 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim_glitch VDD_GLITCH 0 VPTAT_GLITCH VTRIM_GLITCH VDD_GLITCH 0 0 0 0 0 0 ktrim
xrefbuf_glitch VDD_GLITCH 0 IB2_GLITCH VTRIM_GLITCH VREF_GLITCH refbuf
xload_glitch VREF_GLITCH 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

.control
save v(VREF_CLEAN) v(VREF_DIP) v(VREF_GLITCH) v(VDD_DIP) v(VDD_GLITCH)
+ v(xrefbuf_dip.WELL) v(xrefbuf_dip.START) v(xrefbuf_glitch.WELL) v(xrefbuf_glitch.START)

* start from the operating point, with steps of at most 0.1 us for the band's last exit
tran 0.1u 600u

* check that the reference is settled before the disturbances
* VREF must move by less than a tenth of the band over the 20 us before them, and the copies must agree.
let start_time = 30e-6
let settle_from = 10e-6
meas tran vref_early find v(VREF_CLEAN) at=$&settle_from
meas tran vref_start find v(VREF_CLEAN) at=$&start_time
meas tran vref_dip_start find v(VREF_DIP) at=$&start_time
meas tran vref_glitch_start find v(VREF_GLITCH) at=$&start_time
let settle_drift_pct = 100*abs(vref_start - vref_early)/vref_start
let copy_difference_pct = 100*abs(vref_dip_start - vref_start)/vref_start
if 100*abs(vref_glitch_start - vref_start)/vref_start > copy_difference_pct
  let copy_difference_pct = 100*abs(vref_glitch_start - vref_start)/vref_start
end
let settled = 1
if settle_drift_pct > 0.01
  let settled = 0
end
if copy_difference_pct > 0.01
  let settled = 0
end

* last time outside 0.1 % of the undisturbed VREF, with the return times of the sources above
* A copy still outside the band at the end of the run fails the figure.
let band_dip = abs(v(VREF_DIP) - v(VREF_CLEAN)) - 0.001*v(VREF_CLEAN)
let band_glitch = abs(v(VREF_GLITCH) - v(VREF_CLEAN)) - 0.001*v(VREF_CLEAN)
let last_out_dip = vecmax(time*(band_dip gt 0))
let last_out_glitch = vecmax(time*(band_glitch gt 0))
let dip_return_time = 30e-6 + 1e-6 + 50e-6 + 1e-6
let glitch_return_time = 30e-6 + 1e-6 + 2e-6 + 1e-6
let recovery_dip_us = 1e6*(last_out_dip - dip_return_time)
let recovery_glitch_us = 1e6*(last_out_glitch - glitch_return_time)
if recovery_dip_us < 0
  let recovery_dip_us = 0
end
if recovery_glitch_us < 0
  let recovery_glitch_us = 0
end
let last = length(time) - 1
if band_dip[last] > 0
  let recovery_dip_us = 1000
end
if band_glitch[last] > 0
  let recovery_glitch_us = 1000
end

* VREF and the well 100 us after each return
let dip_late = dip_return_time + 100e-6
let glitch_late = glitch_return_time + 100e-6
meas tran clean_dip_late find v(VREF_CLEAN) at=$&dip_late
meas tran dip_late_v find v(VREF_DIP) at=$&dip_late
meas tran clean_glitch_late find v(VREF_CLEAN) at=$&glitch_late
meas tran glitch_late_v find v(VREF_GLITCH) at=$&glitch_late
meas tran well_dip_return find v(xrefbuf_dip.WELL) at=$&dip_return_time
meas tran well_glitch_return find v(xrefbuf_glitch.WELL) at=$&glitch_return_time
let vref_dip_100us_pct = 100*(dip_late_v/clean_dip_late - 1)
let vref_glitch_100us_pct = 100*(glitch_late_v/clean_glitch_late - 1)

* the worse of the two, failing unless the reference was settled
let recovery_us = recovery_dip_us
if recovery_glitch_us > recovery_us
  let recovery_us = recovery_glitch_us
end
if settled = 0
  let recovery_us = 1000
end
let vref_clean_v = vref_start
print vref_clean_v settle_drift_pct copy_difference_pct well_dip_return well_glitch_return
print vref_dip_100us_pct vref_glitch_100us_pct
print recovery_dip_us recovery_glitch_us
print recovery_us
.endc
.end
