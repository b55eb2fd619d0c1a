* burdenlog recovery from IIN = 0 to 10 nA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* input node started at 0.1 V by an initial condition, then 10 nA from the start
iin 0 iin dc 10n
.ic v(iin)=0.1

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn) v(iin)
tran 20n 1200.2u
wrdata recovery v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)

* judge every one of the 24 conversions
let index = 0
while index < 24
  echo "raw data=recovery iin=1e-08 conversion=$&index"
  let index = index + 1
end
.endc
.end
