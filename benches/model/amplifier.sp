* amplifier and reference for the model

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
compose currents values 10n 30n 100n 300n 1u 1.4u 3u 10u 30u 100u 200u
let point = 0
while point < length(currents)
  let current = currents[point]
  alter iin dc = $&current
  op
  echo "amplifier iin=$&current vin=$&v(IN) vref_core=$&v(REF) va=$&v(VA) vr=$&v(VR) vref=$&v(VREF)"
  destroy all
  let point = point + 1
end
.endc
.end
