* DDA bandwidth at 10 nA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/refbuf.spice

* supply and bias
vdd VDD 0 {vdd}
ibias 0 IBIAS dc 1u

* log core at the bottom of the range, AC current into IN
iin 0 IN dc 10n ac 1
csense IN 0 2p
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

* VR follows REF through its reference buffer, 1 uA of bias
ibvr 0 IBVR dc 1u
xvrbuf VDD 0 IBVR REF VR refbuf

* amplifier
xpairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IBIAS TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain

* P array through its sampling switch, 1024 units as one 2.7 pF MIM
xswn VA VDD VAS 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp VA 0 VAS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarray VAS 0 sky130_fd_pr__cap_mim_m3_1 w=36.65 l=36.65

* same input without the amplifier, for the share the amplifier adds
iinbare 0 INBARE dc 10n ac 1
csensebare INBARE 0 2p
irefbare 0 REFBARE dc 1.4u
xlogbare INBARE REFBARE 0 logcore

.control
save v(VA) v(IN) v(INBARE)
ac dec 50 10 10meg
let gain = abs(v(VA))
let corner_gain = gain[0]/sqrt(2)

* capacitance on IN from its admittance at 10 kHz
let yin = 1/v(IN)
let ybare = 1/v(INBARE)
let cin = imag(yin)/(2*pi*frequency)
let cbare = imag(ybare)/(2*pi*frequency)
meas ac cin_f find cin at=10k
meas ac cbare_f find cbare at=10k

* figures
meas ac f3db_hz when gain=corner_gain fall=1
let f3db_khz = f3db_hz/1000
let c_in_pf = cin_f*1e12
let c_dda_pf = (cin_f - cbare_f)*1e12
let r_in_mohm = real(1/yin[0])/1e6
let peaking_db = db(vecmax(gain)/gain[0])
print f3db_khz
print c_in_pf
print c_dda_pf
print r_in_mohm
print peaking_db
.endc
.end
