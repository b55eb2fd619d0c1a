* burdenlog static transfer of the analog path
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice

* supply
vdd VDD 0 {vdd}

* log core, bias and references as in the top level, trim at the default word 64
iin 0 IN dc 1u
iref 0 REF dc 1.4u
xlog IN REF 0 logcore
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xcompbias IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim VDD 0 VPTAT VTRIM VDD 0 0 0 0 0 0 ktrim
xrefbuf VDD 0 IB2 VTRIM VREF refbuf
xvrbuf VDD 0 IB3 REF VR refbuf
xpairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IB1 TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain

.control
compose currents values 10n 100n 1u 10u 100u 200u
let codes = vector(6)
let references = vector(6)
let gaps = vector(6)
let point = 0
while point < length(currents)
  let current = currents[point]
  alter iin dc = $&current
  op
  let ideal_code = 512 + 1024*(v(VA) - v(VR))/(2*v(VREF))
  let codes[point] = ideal_code
  let references[point] = v(VREF)
  let core_mv = 1000*(v(IN) - v(REF))
  let gain = (v(VA) - v(VR))/(v(IN) - v(REF))
  let dvbe_mv = 1000*(v(xptat.emit1) - v(xptat.emit8))
  let pair_uv = 1e6*(v(xptat.emit1) - v(xptat.rtop))
  let r1_mv = 1000*(v(xptat.rtop) - v(xptat.emit8))
  let buffer_uv = 1e6*(v(VREF) - v(VTRIM))
  * Show the point settled: in DC the wells and their start-up gates sit at VDD and the kick at its emitter.
  let gap_start = max(abs(v(VDD) - v(xrefbuf.start)), abs(v(VDD) - v(xvrbuf.start)))
  let gap_well = max(abs(v(VDD) - v(xrefbuf.well)), abs(v(VDD) - v(xvrbuf.well)))
  let gap_kick = abs(v(xptat.kick) - v(xptat.emit1))
  let gaps[point] = 1000*max(gap_start, max(gap_well, gap_kick))
  let nd_mv = 1000*(v(xptat.ndrain1) - v(xptat.ndrain2))
  let pd_mv = 1000*(v(xptat.pdrain1) - v(xptat.pdrain2))
  echo "nodes nd_mv=$&nd_mv pd_mv=$&pd_mv ngate=$&v(xptat.ngate) pcasc=$&v(xptat.pcasc) pgate=$&v(xptat.pgate) ncasc=$&v(xptat.ncasc) emit1=$&v(xptat.emit1) kick=$&v(xptat.kick)"
  echo "ptat vptat=$&v(VPTAT) vtrim=$&v(VTRIM) dvbe_mv=$&dvbe_mv pair_uv=$&pair_uv r1_mv=$&r1_mv buffer_uv=$&buffer_uv"
  echo "point iin=$&current code=$&ideal_code core_mv=$&core_mv gain=$&gain vref=$&v(VREF) vr=$&v(VR) va=$&v(VA)"
  destroy all
  let point = point + 1
end

* static codes at the range ends
let code_10n = codes[0]
let code_200u = codes[5]
let span_codes = codes[5] - codes[0]
let vref_mv = 1000*references[2]
let settle_gap_mv = vecmax(gaps)
print code_10n code_200u span_codes vref_mv settle_gap_mv
.endc
.end
