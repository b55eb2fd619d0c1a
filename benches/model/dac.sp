* DAC top-plate parasitics for the model

.param edge=2n

* supplies
vdd VDD_SOURCE 0 {vdd}
rdd VDD_SOURCE VDD 2
vmidsource VMID_SOURCE 0 {vmid}
rmid VMID_SOURCE VMID 500
cmid VMID 0 100p

* bench reference and inputs, ideal because the block alone is measured
vref VREF 0 0.27
vva VA_SOURCE 0 0.6
rva VA_SOURCE VA 1k
vvr VR_SOURCE 0 0.6
rvr VR_SOURCE VR 1k

* sample until 5 us, then every bit from 0 to 1 at 10 us
vsampletop SAMPLE_TOP_SOURCE 0 pwl(0 {vdd} 5u {vdd} '5u+edge' 0)
rsampletop SAMPLE_TOP_SOURCE SAMPLE_TOP 50
vsample SAMPLE_SOURCE 0 pwl(0 {vdd} 5.5u {vdd} '5.5u+edge' 0)
rsample SAMPLE_SOURCE SAMPLE 50
vprecharge PRECHARGE 0 0
vbits BITS_SOURCE 0 pwl(0 0 10u 0 '10u+edge' {vdd})
rdp9 BITS_SOURCE DP9 50
rdp8 BITS_SOURCE DP8 50
rdp7 BITS_SOURCE DP7 50
rdp6 BITS_SOURCE DP6 50
rdp5 BITS_SOURCE DP5 50
rdp4 BITS_SOURCE DP4 50
rdp3 BITS_SOURCE DP3 50
rdp2 BITS_SOURCE DP2 50
rdp1 BITS_SOURCE DP1 50
rdp0 BITS_SOURCE DP0 50

* arrays with the comparator as their load, its strobe held low
xdac VDD 0 VA VR VREF VMID TOPP TOPN SAMPLE SAMPLE_TOP PRECHARGE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 cdac
ibias VDD IBIAS dc 1u
vstrobe STROBE 0 0
xcomp VDD 0 IBIAS TOPP TOPN STROBE COMPP COMPN comparator

* one unit capacitor on a 1 V/us ramp
vunit UNIT 0 pwl(0 0 2u 0 3u 1 20u 1)
xunit UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
save v(TOPP) v(TOPN) i(vunit)
tran 5n 15u
meas tran unit_current avg i(vunit) from=2.2u to=2.8u
meas tran topp_before find v(TOPP) at=9.9u
meas tran topp_after find v(TOPP) at=14.9u
meas tran topn_before find v(TOPN) at=9.9u
meas tran topn_after find v(TOPN) at=14.9u
let unit_cap = -unit_current/1e6
let step_p = topp_after - topp_before
let step_n = topn_after - topn_before
echo "dac unit_cap=$&unit_cap step_p=$&step_p step_n=$&step_n vref=0.27"
.endc
.end
