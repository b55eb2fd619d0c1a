* burdenlog fit points at 100 nA and 100 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* 100 uA for two conversions, then 100 nA from 0.5 us after the second one samples
iin 0 iin pwl(0 100u 67.5u 100u 68.5u 100n)

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 200.2u
wrdata fit v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=fit iin=0.0001 conversion=1 previous=0"
echo "raw data=fit iin=1e-07 conversion=3 previous=2"
.endc
.end
