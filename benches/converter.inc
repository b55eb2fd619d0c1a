* burdenlog converter harness

.param vdd=1.8 vmid=1.2
.param trim_word=64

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

* logic clock, 1 MHz with rising edges from 0.5 us
* Each edge reaches the logic 5.5 ns after the oscillator's, where a 5 ns analog edge would cross the input
* bridge's threshold and pass its 2 ns delay. The clock stays digital because an analog one costs the
* transient time points while nothing else moves.
vclock clock_control 0 1
aclock clock_control clock_early logic_clock
.model logic_clock d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0)
aclockdelay clock_early clk_d clock_delay
.model clock_delay d_buffer(rise_delay=5.5n fall_delay=5.5n)

* reset with a real edge
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_source rst 50

* SAR logic in d_cosim
aread [rst comp] [rst_d comp_d] read_bridge
.model read_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=2n fall_delay=2n
asar [rst_d comp_d clk_d] [done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d precharge_d strobe_d sample_top_d sample_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/sar/burdenlog_sar_cosim.so"

* arrays tracking from the operating point until the logic tracks
* Every logic output is low in reset, as the bridges start, which would leave the top plates floating and the
* P array on VSS in the operating point. The first tracking phase would then pull VA far from its settled
* value, and the first conversion at 10 nA would read several LSB high. SAMPLE and SAMPLE_TOP are therefore
* held high from the operating point to 1.25 us after reset, past the logic's first falling clock edge, so the
* first conversion tracks from a settled array as every later one tracks from a precharged one.
ahold [rst] [awake_d] hold_bridge
.model hold_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1.25u fall_delay=2n
aholdhigh awake_d hold_d hold_inverter
.model hold_inverter d_inverter(rise_delay=1p fall_delay=1p)
aholdsample [sample_d hold_d] sample_held_d hold_or
aholdtop [sample_top_d hold_d] sample_top_held_d hold_or
.model hold_or d_or(rise_delay=1p fall_delay=1p)

* logic outputs into the IP's input inverters
adrive [sample_held_d sample_top_held_d precharge_d strobe_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ dp0_d] [sample sample_top precharge strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* result probes
aprobe [done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] drive_bridge

* K trim word, one source a bit
vtrim_k6 trim_k6_source 0 {vdd*(floor(trim_word/64) - 2*floor(trim_word/128))}
vtrim_k5 trim_k5_source 0 {vdd*(floor(trim_word/32) - 2*floor(trim_word/64))}
vtrim_k4 trim_k4_source 0 {vdd*(floor(trim_word/16) - 2*floor(trim_word/32))}
vtrim_k3 trim_k3_source 0 {vdd*(floor(trim_word/8) - 2*floor(trim_word/16))}
vtrim_k2 trim_k2_source 0 {vdd*(floor(trim_word/4) - 2*floor(trim_word/8))}
vtrim_k1 trim_k1_source 0 {vdd*(floor(trim_word/2) - 2*floor(trim_word/4))}
vtrim_k0 trim_k0_source 0 {vdd*(trim_word - 2*floor(trim_word/2))}
rtrim_k6 trim_k6_source trim_k6 1k
rtrim_k5 trim_k5_source trim_k5 1k
rtrim_k4 trim_k4_source trim_k4 1k
rtrim_k3 trim_k3_source trim_k3 1k
rtrim_k2 trim_k2_source trim_k2 1k
rtrim_k1 trim_k1_source trim_k1 1k
rtrim_k0 trim_k0_source trim_k0 1k

* converter
xdut vdda 0 iin iref vmid sample sample_top precharge strobe dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 comp
+ trim_k6 trim_k5 trim_k4 trim_k3 trim_k2 trim_k1 trim_k0 burdenlog
