* amplifier and reference for the model

* supply
vdd VDD 0 {vdd}

* log core, bias and references as in the top level, trim at the default word 64
iin 0 IN dc 1u
iref 0 REF dc 1.4u
xlog IN REF 0 logcore
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xcompbias IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim VDD 0 VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0 ktrim
vtrim_k6 TRIM_K6 0 {vdd}
vtrim_k5 TRIM_K5 0 0
vtrim_k4 TRIM_K4 0 0
vtrim_k3 TRIM_K3 0 0
vtrim_k2 TRIM_K2 0 0
vtrim_k1 TRIM_K1 0 0
vtrim_k0 TRIM_K0 0 0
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

* VREF at the ends of the trim word, every bit clear and every bit set
op
echo "trim word=64 vref=$&v(VREF)"
set high = $&v(VDD)
destroy all
alter vtrim_k6 dc = 0
op
echo "trim word=0 vref=$&v(VREF)"
destroy all
alter vtrim_k6 dc = $high
alter vtrim_k5 dc = $high
alter vtrim_k4 dc = $high
alter vtrim_k3 dc = $high
alter vtrim_k2 dc = $high
alter vtrim_k1 dc = $high
alter vtrim_k0 dc = $high
op
echo "trim word=127 vref=$&v(VREF)"
.endc
.end
