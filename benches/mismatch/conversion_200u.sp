* burdenlog 200 uA conversion of a mismatch sample

iin 0 iin dc 200u

* looser transient tolerance
* A relative tolerance of 1e-3 and a largest step of 100 ns halve this conversion's CPU time. They moved the
* judged fractional codes of the samples compared, 30 at 1 uA and 10 at 200 uA, by at most 0.025 LSB, but they
* move 10 nA by more (doc/notes/ci_time.rst).
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 100.2u 0 100n
wrdata conversion_200u v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=conversion_200u iin=0.0002 conversion=1 previous=0"
.endc
.end
