* burdenlog converter harness

.param vdd=1.8 vmid=1.2

* transient solver
.options klu
.include ../spice/burdenlog.spice

* supplies
vdda vdda_source vdda_step {vdd}
vsupplystep vdda_step 0 pwl(0 0 1 0)
rdda vdda_source vdda 2
vmidsource vmid_source 0 {vmid}
rmid vmid_source vmid 500
cmid vmid 0 100p

* sense-FET model and reference current
cin iin 0 2p
iref 0 iref 1.4u
cref iref 0 1p

* clock and reset with real edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_source rst 50

* SAR logic in d_cosim
aread [rst comp clk] [rst_d comp_d clk_d] read_bridge
.model read_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=2n fall_delay=2n
asar [rst_d comp_d clk_d] [done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d precharge_d strobe_d sample_top_d sample_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/sar/burdenlog_sar_cosim.so"

* logic outputs into the IP's input inverters
adrive [sample_d sample_top_d precharge_d strobe_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d]
+ [sample sample_top precharge strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* result probes
aprobe [done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] drive_bridge

* converter
xdut vdda 0 iin iref vmid sample sample_top precharge strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 comp burdenlog
