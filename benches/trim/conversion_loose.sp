* burdenlog conversion of a trimmed mismatch sample

iin 0 iin dc 1u

* looser transient tolerance
* A relative tolerance of 1e-3 and a largest step of 100 ns halve the CPU time of a conversion at 1 uA or above
* at 0 and 27 C. At 70 C they moved 200 uA by 0.55 LSB and 10 nA by a whole LSB, so those conversions keep the
* harness's tolerance.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
option temp = 27

* trim word
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 100.2u 0 100n
wrdata conversion v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=conversion iin=1e-06 conversion=1 previous=0"
.endc
.end
