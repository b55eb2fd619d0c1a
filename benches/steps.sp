* burdenlog input steps to 1, 10 and 100 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

* Each step has 1 us edges and starts 0.5 us after a sampling edge, so the next conversion tracks the new
* current for its whole tracking phase. The second conversion after each step is judged.
iin 0 iin pwl(0 100n 17.5u 100n 18.5u 1u 117.5u 1u 118.5u 10u 217.5u 10u 218.5u 100u)

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 350.2u
wrdata steps v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=steps iin=1e-06 conversion=2 previous=1"
echo "raw data=steps iin=1e-05 conversion=4 previous=3"
echo "raw data=steps iin=0.0001 conversion=6 previous=5"
.endc
.end
