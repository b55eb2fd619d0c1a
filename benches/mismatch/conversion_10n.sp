* burdenlog 10 nA conversion of a mismatch sample

iin 0 iin dc 10n

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn)
* judge the second conversion, after a first that tracks from arrays held tracking since the operating point
tran 20n 100.2u
wrdata conversion_10n v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=conversion_10n iin=1e-08 conversion=1 previous=0"
.endc
.end
