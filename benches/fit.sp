* burdenlog fit points at 100 nA and 100 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

iin 0 iin dc 100n

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
compose currents values 100n 100u
let point = 0
while point < length(currents)
  let current = currents[point]
  * reset first, since d_cosim runs its logic only in the first transient otherwise
  reset
  alter iin dc = $&current
  tran 20n 100.2u
  wrdata fit_$&point v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
  + v(code1) v(code0) v(xdut.topp) v(xdut.topn)
  echo "raw data=fit_$&point iin=$&current conversion=1"
  destroy all
  let point = point + 1
end
.endc
.end
