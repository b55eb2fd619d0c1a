* DDA pairs systematic offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include ../spice/dda_pairs.spice

* supply and equal tails
vdd VDD 0 {vdd}
itail1 VDD TAIL1 dc 2u
itail2 VDD TAIL2 dc 2u

* both pairs at the middle of the range, FB and REF offset from their partners
vin IN 0 dc 0.6
vfbd FB IN dc 0
vvr VR 0 dc 0.6
vrefd REF VR dc 0

* equal loads near the folded nodes
vd1p D1P 0 dc 0.35
vd1n D1N 0 dc 0.35
vd2p D2P 0 dc 0.35
vd2n D2N 0 dc 0.35

xdut VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs

.control
save i(vd1p) i(vd1n) i(vd2p) i(vd2n)

* find the input difference that balances each pair's drain currents
* A pair that does not carry its whole tail at balance gives no figure.
dc vfbd -5m 5m 10u
let unbalance1 = i(vd1p) - i(vd1n)
let total1 = i(vd1p) + i(vd1n)
meas dc balance1 when unbalance1=0
meas dc carried1 find total1 at=0
if abs(carried1 - 2u) < 0.1u
  let offset1_mv = abs(balance1)*1000
  print offset1_mv
else
  echo no figure: pair 1 carries $&carried1 A
end

dc vrefd -5m 5m 10u
let unbalance2 = i(vd2p) - i(vd2n)
let total2 = i(vd2p) + i(vd2n)
meas dc balance2 when unbalance2=0
meas dc carried2 find total2 at=0
if abs(carried2 - 2u) < 0.1u
  let offset2_mv = abs(balance2)*1000
  print offset2_mv
else
  echo no figure: pair 2 carries $&carried2 A
end
.endc
.end
