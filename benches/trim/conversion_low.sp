* burdenlog 10 nA conversion of a trimmed mismatch sample

iin 0 iin dc 10n

.control
set wr_singlescale
set wr_vecnames
option temp = 27

* trim word
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)

* judge the third conversion, because the first one after the operating point misses the tracking kick
tran 20n 150.2u
wrdata conversion v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=conversion iin=1e-08 conversion=2 previous=1"
.endc
.end
