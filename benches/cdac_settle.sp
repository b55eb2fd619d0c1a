* DAC and reference settling over one conversion

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vmid=1.2
.include ../spice/logcore.spice
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice
.include ../spice/cdac.spice
.include ../spice/comparator.spice

* trial timing of the SAR logic
* The top plates open at the rising edge that starts cycle 16 and the bottom plates go to the MSB trial at the
* next falling edge, so the MSB trial has 1.5 us before its strobe and every later trial 2 us.
.param top_open=16.5u bottom_release=17u trial_period=3u edge=2n

* input, replaced before each transient by VA at one end of the range and the SAR result for it
.param va=0.6 code=606

* code bits
.param bit9='floor(code/512) - 2*floor(code/1024)'
.param bit8='floor(code/256) - 2*floor(code/512)'
.param bit7='floor(code/128) - 2*floor(code/256)'
.param bit6='floor(code/64) - 2*floor(code/128)'
.param bit5='floor(code/32) - 2*floor(code/64)'
.param bit4='floor(code/16) - 2*floor(code/32)'
.param bit3='floor(code/8) - 2*floor(code/16)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit1='floor(code/2) - 2*floor(code/4)'

* supplies
vdd VDD_SOURCE 0 {vdd}
rdd VDD_SOURCE VDD 2
vmidsource VMID_SOURCE 0 {vmid}
rmid VMID_SOURCE VMID 500
cmid VMID 0 100p

* log core at the reference current and at one end of the input range
iin 0 IN dc 10n
cin IN 0 2p
iref 0 REF dc 1.4u
cref REF 0 1p
xlog IN REF 0 logcore

* reference path and VR follower as in the top level, trim at the default word 64
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xktrim VDD 0 VPTAT VTRIM VDD 0 0 0 0 0 0 ktrim
xrefbuf VDD 0 IB2 VTRIM VREF refbuf
xvrbuf VDD 0 IB3 REF VR refbuf

* amplifier output, held for one conversion
vva VA_SOURCE 0 {va}
rva VA_SOURCE VA 1k

* bias receiver of the amplifier
xgain IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sample controls
vsampletop SAMPLE_TOP_SOURCE 0 pwl(0 {vdd} {top_open} {vdd} 'top_open+edge' 0)
rsampletop SAMPLE_TOP_SOURCE SAMPLE_TOP 50
vsample SAMPLE_SOURCE 0 pwl(0 {vdd} {bottom_release} {vdd} 'bottom_release+edge' 0)
rsample SAMPLE_SOURCE SAMPLE 50
vprecharge PRECHARGE 0 0

* trial bits
* Bit b is set at trial 9-b and takes its decision at trial 10-b.
* An extra trial after the search clears DP0, a step of exactly one LSB.
.param t0=bottom_release t1='top_open+trial_period' t2='t1+trial_period' t3='t2+trial_period'
.param t4='t3+trial_period' t5='t4+trial_period' t6='t5+trial_period' t7='t6+trial_period'
.param t8='t7+trial_period' t9='t8+trial_period' t10='t9+trial_period' t11='t10+trial_period'
vdp9 DP9_SOURCE 0 pwl(0 0 {t0} 0 't0+edge' {vdd} {t1} {vdd} 't1+edge' {vdd*bit9})
vdp8 DP8_SOURCE 0 pwl(0 0 {t1} 0 't1+edge' {vdd} {t2} {vdd} 't2+edge' {vdd*bit8})
vdp7 DP7_SOURCE 0 pwl(0 0 {t2} 0 't2+edge' {vdd} {t3} {vdd} 't3+edge' {vdd*bit7})
vdp6 DP6_SOURCE 0 pwl(0 0 {t3} 0 't3+edge' {vdd} {t4} {vdd} 't4+edge' {vdd*bit6})
vdp5 DP5_SOURCE 0 pwl(0 0 {t4} 0 't4+edge' {vdd} {t5} {vdd} 't5+edge' {vdd*bit5})
vdp4 DP4_SOURCE 0 pwl(0 0 {t5} 0 't5+edge' {vdd} {t6} {vdd} 't6+edge' {vdd*bit4})
vdp3 DP3_SOURCE 0 pwl(0 0 {t6} 0 't6+edge' {vdd} {t7} {vdd} 't7+edge' {vdd*bit3})
vdp2 DP2_SOURCE 0 pwl(0 0 {t7} 0 't7+edge' {vdd} {t8} {vdd} 't8+edge' {vdd*bit2})
vdp1 DP1_SOURCE 0 pwl(0 0 {t8} 0 't8+edge' {vdd} {t9} {vdd} 't9+edge' {vdd*bit1})
vdp0 DP0_SOURCE 0 pwl(0 0 {t9} 0 't9+edge' {vdd} {t10} {vdd} 't10+edge' 0)
rdp9 DP9_SOURCE DP9 50
rdp8 DP8_SOURCE DP8 50
rdp7 DP7_SOURCE DP7 50
rdp6 DP6_SOURCE DP6 50
rdp5 DP5_SOURCE DP5 50
rdp4 DP4_SOURCE DP4 50
rdp3 DP3_SOURCE DP3 50
rdp2 DP2_SOURCE DP2 50
rdp1 DP1_SOURCE DP1 50
rdp0 DP0_SOURCE DP0 50

* converter
xdac VDD 0 VA VR VREF VMID TOPP TOPN SAMPLE SAMPLE_TOP PRECHARGE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 cdac

* comparator held in reset, so it loads the top plates and never kicks them
vstrobe STROBE_SOURCE 0 0
rstrobe STROBE_SOURCE STROBE 50
xcomp VDD 0 IB4 TOPP TOPN STROBE COMPP COMPN comparator

.control
save v(TOPP) v(TOPN) v(VREF) v(VTRIM) v(VR) v(REF) v(IN)

* find VR, VREF and VA at the low end of the input range
op
let va_low_v = v(VR) + 2*(v(IN) - v(REF))
let code_low = floor(512 + 1024*(va_low_v - v(VR))/(2*v(VREF)))
let vr_op_v = v(VR)
let ref_op_v = v(REF)
let vref_op_v = v(VREF)
print vr_op_v ref_op_v vref_op_v va_low_v code_low
set va_low = $&va_low_v
set code_low = $&code_low

* find VA at the high end
alter iin dc = 200u
op
let va_high_v = v(VR) + 2*(v(IN) - v(REF))
let code_high = floor(512 + 1024*(va_high_v - v(VR))/(2*v(VREF)))
print va_high_v code_high
set va_high = $&va_high_v
set code_high = $&code_high

* run one conversion at each end and keep the worse settling
set worst = 0
foreach side 0 1
  if $side = 0
    set range_end = low
    alterparam va = $va_low
    alterparam code = $code_low
  else
    set range_end = high
    alterparam va = $va_high
    alterparam code = $code_high
  end
  reset
  tran 5n 49.5u 0 10n

  * sample each trial at its strobe and just before the next update
  let difference_top = v(TOPP) - v(TOPN)
  let period = 3e-6
  let settle_error_v = 0
  let vref_error_v = 0
  let vtrim_error_v = 0
  let trial = 0
  while trial < 10
    let early = 18.5e-6 + trial*period
    let late = 19.5e-6 + trial*period - 10e-9
    meas tran top_early find difference_top at=$&early
    meas tran top_late find difference_top at=$&late
    meas tran ref_early find v(VREF) at=$&early
    meas tran ref_late find v(VREF) at=$&late
    meas tran trim_early find v(VTRIM) at=$&early
    meas tran trim_late find v(VTRIM) at=$&late
    let error_top = abs(top_early - top_late)
    let error_ref = abs(ref_early - ref_late)
    let error_trim = abs(trim_early - trim_late)
    if error_top > settle_error_v
      let settle_error_v = error_top
    end
    if error_ref > vref_error_v
      let vref_error_v = error_ref
    end
    if error_trim > vtrim_error_v
      let vtrim_error_v = error_trim
    end
    let trial = trial + 1
  end

  * measure one LSB at the top plates from the extra trial
  meas tran last_trial find difference_top at=46.49u
  meas tran extra_trial find difference_top at=49.49u
  let lsb_mv = 1000*abs(last_trial - extra_trial)
  let residue_lsb = last_trial/abs(last_trial - extra_trial)

  * figures, failing values unless the LSB step was measured
  let settle_error_end_lsb = 1000
  if lsb_mv > 0.1
    let settle_error_end_lsb = 1000*settle_error_v/lsb_mv
  end
  let vref_error_end_mv = 1000*vref_error_v
  let vtrim_error_end_mv = 1000*vtrim_error_v
  echo "settle_error_lsb_$range_end = $&settle_error_end_lsb"
  echo "vref_error_mv_$range_end = $&vref_error_end_mv"
  echo "vtrim_error_mv_$range_end = $&vtrim_error_end_mv"
  echo "lsb_mv_$range_end = $&lsb_mv"
  echo "residue_lsb_$range_end = $&residue_lsb"
  if settle_error_end_lsb > $worst
    set worst = $&settle_error_end_lsb
  end
end

let settle_error_lsb = $worst
print settle_error_lsb
.endc
.end
