* DDA pair 1 input capacitance with its source and well following IN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include ../spice/dda_pairs.spice

* supply and tails, 2 uA each as in the amplifier
vdd VDD 0 {vdd}
itail1 VDD TAIL1 dc 2u
itail2 VDD TAIL2 dc 2u

* IN and FB driven together, so TAIL1 and the well follow them
vin IN 0 dc 0.37 ac 1
vfb FB 0 dc 0.37 ac 1

* pair 2 at the middle of the range
vvr VR 0 dc 0.6
vref REF 0 dc 0.6

* drains held near the folded nodes
vd1p D1P 0 dc 0.35
vd1n D1N 0 dc 0.35
vd2p D2P 0 dc 0.35
vd2n D2N 0 dc 0.35

xdut VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs

.control
save i(vin) v(TAIL1)

* measure at the bottom of the input range
ac lin 1 10k 10k
let c_pf = -imag(i(vin))/(2*pi*frequency)*1e12
let follow = real(v(TAIL1))
echo at 0.37 V: c_pf = $&c_pf, TAIL1 follows with $&follow
set c_low = "$&c_pf"
set follow_low = "$&follow"

* measure at the top of the input range
alter @vin[dc] = 0.8
alter @vfb[dc] = 0.8
ac lin 1 10k 10k
let c_pf = -imag(i(vin))/(2*pi*frequency)*1e12
let follow = real(v(TAIL1))
echo at 0.8 V: c_pf = $&c_pf, TAIL1 follows with $&follow
set c_high = "$&c_pf"
set follow_high = "$&follow"

* report the larger, and nothing when IN has no gate on it or TAIL1 does not follow
let c_low = $c_low
let c_high = $c_high
let least_c = (c_low + c_high - abs(c_low - c_high))/2
let follow_low = $follow_low
let follow_high = $follow_high
let least_follow = (follow_low + follow_high - abs(follow_low - follow_high))/2
if least_c > 0.01
  if least_follow > 0.9
    let cin_pf = (c_low + c_high + abs(c_low - c_high))/2
    print cin_pf
  else
    echo no figure: TAIL1 follows IN with only $&least_follow
  end
else
  echo no figure: IN carries only $&least_c pF
end
.endc
.end
