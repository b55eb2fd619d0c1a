* whole circuit at 1 uA for the model

* two conversions at 1 uA, the second judged after the first
iin 0 iin dc 1u

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 102u
wrdata conversion v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
.endc
.end
