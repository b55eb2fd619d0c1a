* burdenlog static transfer of the analog path
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/ptat.spice
.include ../spice/refbuf.spice

* supply
vdd VDD 0 {vdd}

* log core, bias and references as in the top level
iin 0 IN dc 1u
iref 0 REF dc 1.4u
xlog IN REF 0 logcore
xptat VDD 0 VPTAT IB1 IB2 IB3 ptat
xrefbuf VDD 0 IB2 VPTAT VREF refbuf
xvrbuf VDD 0 IB3 REF VR refbuf
xpairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IB1 TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain

.control
compose currents values 10n 100n 1u 10u 100u 200u
let point = 0
while point < length(currents)
  let current = currents[point]
  alter iin dc = $&current
  op
  let ideal_code = 512 + 1024*(v(VA) - v(VR))/(2*v(VREF))
  let core_mv = 1000*(v(IN) - v(REF))
  let gain = (v(VA) - v(VR))/(v(IN) - v(REF))
  echo "point iin=$&current code=$&ideal_code core_mv=$&core_mv gain=$&gain vref=$&v(VREF) vr=$&v(VR) va=$&v(VA)"
  destroy all
  let point = point + 1
end
.endc
.end
