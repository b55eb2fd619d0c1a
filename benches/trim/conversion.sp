* burdenlog conversion of a trimmed mismatch sample

iin 0 iin dc 200u

.control
set wr_singlescale
set wr_vecnames
option temp = 70

* trim word
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
tran 20n 100.2u
wrdata conversion v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=conversion iin=0.0002 conversion=1 previous=0"
.endc
.end
