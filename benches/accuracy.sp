* burdenlog accuracy from 100 nA to 200 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* Each current holds for two conversions and steps 0.5 us after the second one samples, so the next conversion
* tracks the new current for its whole tracking phase. The second conversion of each pair is judged.
iin 0 iin pwl(0 200u 67.5u 200u 68.5u 100u 167.5u 100u 168.5u 30u 267.5u 30u 268.5u 10u
+ 367.5u 10u 368.5u 1u 467.5u 1u 468.5u 100n)

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 600.2u
wrdata accuracy v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=accuracy iin=0.0002 conversion=1 previous=0"
echo "raw data=accuracy iin=0.0001 conversion=3 previous=2"
echo "raw data=accuracy iin=3e-05 conversion=5 previous=4"
echo "raw data=accuracy iin=1e-05 conversion=7 previous=6"
echo "raw data=accuracy iin=1e-06 conversion=9 previous=8"
echo "raw data=accuracy iin=1e-07 conversion=11 previous=10"
.endc
.end
