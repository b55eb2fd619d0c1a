* burdenlog code shift for a 10 mV supply step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* 10 nA for three conversions, then 200 uA right after the third samples
iin 0 iin pwl(0 10n 117.5u 10n 118.5u 200u)

.control
set wr_singlescale
set wr_vecnames

* step VDDA up 5 us before the third conversion samples, and down 5 us before the sixth
alter @vsupplystep[pwl] = [ 0 0 112u 0 112.1u 10m 262u 10m 262.1u 0 ]

save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 300.2u
wrdata supply_step v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=supply_step iin=1e-08 conversion=1 previous=0"
echo "raw data=supply_step iin=1e-08 conversion=2 previous=1"
echo "raw data=supply_step iin=0.0002 conversion=4 previous=3"
echo "raw data=supply_step iin=0.0002 conversion=5 previous=4"
.endc
.end
