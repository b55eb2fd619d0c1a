* DDA input offset

.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/refbuf.spice

* supply and bias
vdd VDD 0 {vdd}
ibias 0 IBIAS dc 1u

* both pair inputs on REF at the centre of the range
iin 0 IN dc 1.4u
csense IN 0 2p
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

* VR follows REF through its reference buffer, 1 uA of bias
ibvr 0 IBVR dc 1u
xvrbuf VDD 0 IBVR REF VR refbuf

* amplifier with the P array as its load
xpairs VDD TAIL1 TAIL2 REF REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IBIAS TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain
cload VA 0 2.7p

.control
save v(VA) v(VR)
op
let offset_mv = 1000*(v(VA) - v(VR))/2
print offset_mv
.endc
.end
