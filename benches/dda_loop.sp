* DDA loop phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/refbuf.spice

* supply and bias
vdd VDD 0 {vdd}
ibias 0 IBIAS dc 1u

* log core at the centre of the range, sense-FET model on IN
iin 0 IN dc 1.4u
csense IN 0 2p
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

* VR follows REF through its reference buffer, 1 uA of bias
ibvr 0 IBVR dc 1u
xvrbuf VDD 0 IBVR REF VR refbuf

* amplifier
xpairs VDD TAIL1 TAIL2 IN REF FBP VRP D1P D1N D2P D2N dda_pairs
xgain VDD 0 IBIAS TAIL1 TAIL2 D1P D1N D2P D2N VA VR FBG dda_gain

* pair 2 gate, VR at DC, held still in the loop-gain runs
rhold VR VRHOLD 1g
chold VRHOLD 0 1e-30
ehold VRP 0 VRHOLD 0 1

* P array through its sampling switch, 1024 units as one 2.7 pF MIM
xswn VA VDD VAS 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp VA 0 VAS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarray VAS 0 sky130_fd_pr__cap_mim_m3_1 w=36.65 l=36.65

* loop break at FB, voltage and current injection
vprobe FBP FBG dc 0 ac 0
iprobe 0 FBG dc 0 ac 0

.control
save v(FBP) v(FBG) i(vprobe) v(VA) v(VR)
op
echo va_v = $&v(VA)

* inject voltage
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 0.1 100meg
let tv = -v(FBG)/v(FBP)

* inject current
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 100meg
let ti = (1 + i(vprobe))/(-i(vprobe))

* combine both injections
let tvv = ac1.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)

* repeat with the pair 2 gate held
* VR carries the string current through the follower's output resistance into pair 2, a weak positive path.
* Left free it caps the ratio at FB near 37 dB whatever the amplifier gain, so the gain is read with it held.
alter chold 1
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 0.1 100meg
let tv = -v(FBG)/v(FBP)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 100meg
let ti = (1 + i(vprobe))/(-i(vprobe))
let tvv = ac3.tv
let held = (tvv*ti - 1)/(tvv + ti + 2)
let heldb = db(held)
let loopdb = ac2.loopdb
let loopdeg = ac2.loopdeg

* figures, phase margin from the free circuit
meas ac unity_hz when loopdb=0 fall=1
meas ac phase_deg find loopdeg when loopdb=0 fall=1
let phase_margin_deg = 180 + phase_deg
let unity_khz = unity_hz/1000
let loop_gain_db = heldb[0]
print phase_margin_deg
print unity_khz
print loop_gain_db
.endc
.end
