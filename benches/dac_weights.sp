* DAC bit weights and top-plate parasitic

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vmid=1.2
.include ../spice/cdac.spice

* timing
* Tracking ends as in the logic, with the bottom plates half a cycle after the top plates. Each bit then goes
* high alone for 1 us and low for 1 us, bit 9 first, and all bits together last.
.param top_open=4u bottom_release=4.5u first_bit=6u bit_period=2u edge=2n
.param rise9=first_bit rise8='rise9+bit_period' rise7='rise8+bit_period' rise6='rise7+bit_period'
.param rise5='rise6+bit_period' rise4='rise5+bit_period' rise3='rise4+bit_period' rise2='rise3+bit_period'
.param rise1='rise2+bit_period' rise0='rise1+bit_period' rise_all='rise0+bit_period'
.param high=1u

* supplies
vdd VDD_SOURCE 0 {vdd}
rdd VDD_SOURCE VDD 2
vmidsource VMID_SOURCE 0 {vmid}
rmid VMID_SOURCE VMID 500
cmid VMID 0 100p

* reference, an ideal bench input
* The steps are read as fractions of VREF, so an ideal source keeps the reference buffer's settling out of
* the weights. It stands at the typical K VT.
.param vref=0.268
vref VREF 0 {vref}

* amplifier output and VR, equal
vva VA_SOURCE 0 0.6
rva VA_SOURCE VA 1k
vvr VR_SOURCE 0 0.6
rvr VR_SOURCE VR 1k

* sample controls
vsampletop SAMPLE_TOP_SOURCE 0 pwl(0 {vdd} {top_open} {vdd} 'top_open+edge' 0)
rsampletop SAMPLE_TOP_SOURCE SAMPLE_TOP 50
vsample SAMPLE_SOURCE 0 pwl(0 {vdd} {bottom_release} {vdd} 'bottom_release+edge' 0)
rsample SAMPLE_SOURCE SAMPLE 50
vprecharge PRECHARGE_SOURCE 0 0
rprecharge PRECHARGE_SOURCE PRECHARGE 50

* trial bits, each alone and then all together
vdp9 DP9_SOURCE 0 pwl(0 0 {rise9} 0 'rise9+edge' {vdd} 'rise9+high' {vdd} 'rise9+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp8 DP8_SOURCE 0 pwl(0 0 {rise8} 0 'rise8+edge' {vdd} 'rise8+high' {vdd} 'rise8+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp7 DP7_SOURCE 0 pwl(0 0 {rise7} 0 'rise7+edge' {vdd} 'rise7+high' {vdd} 'rise7+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp6 DP6_SOURCE 0 pwl(0 0 {rise6} 0 'rise6+edge' {vdd} 'rise6+high' {vdd} 'rise6+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp5 DP5_SOURCE 0 pwl(0 0 {rise5} 0 'rise5+edge' {vdd} 'rise5+high' {vdd} 'rise5+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp4 DP4_SOURCE 0 pwl(0 0 {rise4} 0 'rise4+edge' {vdd} 'rise4+high' {vdd} 'rise4+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp3 DP3_SOURCE 0 pwl(0 0 {rise3} 0 'rise3+edge' {vdd} 'rise3+high' {vdd} 'rise3+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp2 DP2_SOURCE 0 pwl(0 0 {rise2} 0 'rise2+edge' {vdd} 'rise2+high' {vdd} 'rise2+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp1 DP1_SOURCE 0 pwl(0 0 {rise1} 0 'rise1+edge' {vdd} 'rise1+high' {vdd} 'rise1+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
vdp0 DP0_SOURCE 0 pwl(0 0 {rise0} 0 'rise0+edge' {vdd} 'rise0+high' {vdd} 'rise0+high+edge' 0
+ {rise_all} 0 'rise_all+edge' {vdd} 'rise_all+high' {vdd} 'rise_all+high+edge' 0)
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

* top plates unloaded
* With every DP bit low the top plates sit 260 mV apart, where the comparator's pair is fully steered and its
* input capacitance moves with the plates. It is left off, so the parasitic read here is the cdac's own.

* unit capacitance
* Sixteen separate units, each with its own mismatch draw, give the mean unit of the arrays within 0.1 %.
* A 1 V ramp over 2 us drives them through a 0 V source that reads their current.
vunit UNIT_SOURCE 0 pwl(0 0 1u 0 3u 1)
vunitsense UNIT_SOURCE UNIT 0
xunit0 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit1 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit6 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit7 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit8 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit9 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit10 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit11 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit12 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit13 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit14 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit15 UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
set numdgt=10
save v(TOPP) v(TOPN) v(VREF) i(vunitsense)
tran 5n 28u 0 10n

* mean unit capacitance from the ramp current
meas tran unit_current avg i(vunitsense) from=1.5u to=2.5u
let c_unit_ff = 1e15*unit_current/5e5/16
let vref_mv = 1000*v(VREF)[length(v(VREF)) - 1]
print c_unit_ff
print vref_mv

* read each step against the mean of the levels before the bits rise and after they fall
* TOPP rises when a bit is set and TOPN falls, so both steps are kept positive. The last step is all bits.
* The read times follow first_bit and bit_period above.
let first = 6e-6
let period = 2e-6
let read_ahead = 20e-9
let steps_p = vector(11)
let steps_n = vector(11)
let index = 0
while index < 11
  let rise = first + index*period
  let before = rise - read_ahead
  let during = rise + period/2 - read_ahead
  let after = rise + period - read_ahead
  meas tran p_before find v(TOPP) at=$&before
  meas tran p_during find v(TOPP) at=$&during
  meas tran p_after find v(TOPP) at=$&after
  meas tran n_before find v(TOPN) at=$&before
  meas tran n_during find v(TOPN) at=$&during
  meas tran n_after find v(TOPN) at=$&after
  let steps_p[index] = 1000*(p_during - (p_before + p_after)/2)
  let steps_n[index] = 1000*((n_before + n_after)/2 - n_during)
  let index = index + 1
end

* print the steps under their bits
* echo keeps only six digits, too few for the MSB, so each step is printed.
let step_p_9_mv = steps_p[0]
let step_n_9_mv = steps_n[0]
let step_p_8_mv = steps_p[1]
let step_n_8_mv = steps_n[1]
let step_p_7_mv = steps_p[2]
let step_n_7_mv = steps_n[2]
let step_p_6_mv = steps_p[3]
let step_n_6_mv = steps_n[3]
let step_p_5_mv = steps_p[4]
let step_n_5_mv = steps_n[4]
let step_p_4_mv = steps_p[5]
let step_n_4_mv = steps_n[5]
let step_p_3_mv = steps_p[6]
let step_n_3_mv = steps_n[6]
let step_p_2_mv = steps_p[7]
let step_n_2_mv = steps_n[7]
let step_p_1_mv = steps_p[8]
let step_n_1_mv = steps_n[8]
let step_p_0_mv = steps_p[9]
let step_n_0_mv = steps_n[9]
let step_p_all_mv = steps_p[10]
let step_n_all_mv = steps_n[10]
print step_p_9_mv
print step_n_9_mv
print step_p_8_mv
print step_n_8_mv
print step_p_7_mv
print step_n_7_mv
print step_p_6_mv
print step_n_6_mv
print step_p_5_mv
print step_n_5_mv
print step_p_4_mv
print step_n_4_mv
print step_p_3_mv
print step_n_3_mv
print step_p_2_mv
print step_n_2_mv
print step_p_1_mv
print step_n_1_mv
print step_p_0_mv
print step_n_0_mv
print step_p_all_mv
print step_n_all_mv

* superposition, the all-bits step against the sum of single steps, in LSB of each array
let sum_p_mv = 11*mean(steps_p) - step_p_all_mv
let sum_n_mv = 11*mean(steps_n) - step_n_all_mv
let superposition_p_lsb = 1023*abs(step_p_all_mv - sum_p_mv)/step_p_all_mv
let superposition_n_lsb = 1023*abs(step_n_all_mv - sum_n_mv)/step_n_all_mv
print superposition_p_lsb
print superposition_n_lsb

* width of code 511 against the endpoint LSB, from the sum of both plates' steps
let weight_msb = step_p_9_mv + step_n_9_mv
let weight_lower = sum_p_mv + sum_n_mv - weight_msb
let lsb_mv = (weight_msb + weight_lower - step_p_0_mv - step_n_0_mv)/1022
let msb_dnl_lsb = abs((weight_msb - weight_lower)/lsb_mv - 1)
print lsb_mv
print msb_dnl_lsb
.endc
.end
