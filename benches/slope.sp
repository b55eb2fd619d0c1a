* burdenlog slope per decade over temperature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* 100 nA for two conversions, then 100 uA from 0.5 us after the second one samples
iin 0 iin pwl(0 100n 67.5u 100n 68.5u 100u)

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
compose temperatures values 0 27 70
let place = 0
while place < length(temperatures)
  let temperature = temperatures[place]

  * Set the temperature after the reset, which would drop it. Each current is judged on its second
  * conversion.
  reset
  option temp = $&temperature
  tran 20n 200.2u
  wrdata slope_$&place v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
  + v(code2) v(code1) v(code0) v(xdut.topp) v(xdut.topn)
  echo "raw data=slope_$&place iin=1e-07 conversion=1 previous=0 temp=$&temperature"
  echo "raw data=slope_$&place iin=0.0001 conversion=3 previous=2 temp=$&temperature"
  destroy all
  let place = place + 1
end
.endc
.end
