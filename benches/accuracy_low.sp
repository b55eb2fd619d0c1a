* burdenlog accuracy and tracking at 10 nA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

iin 0 iin dc 10n

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn) v(xdut.va) v(xdut.vr) v(xdut.vref) v(sample)

* judge the third conversion, because the first one after the operating point misses the tracking kick
tran 20n 200.2u
wrdata accuracy_low v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=accuracy_low iin=1e-08 conversion=2 previous=1"

* tracking of the third and fourth conversions
let difference = v(xdut.va) - v(xdut.vr)
meas tran sample_2 when v(sample)=0.9 fall=3
meas tran sample_3 when v(sample)=0.9 fall=4

* tracking starts, each 17 us before its sampling edge
meas tran track_2 when v(sample)=0.9 rise=3
meas tran track_3 when v(sample)=0.9 rise=4

* settled values just before tracking, after 33 us with VA unloaded
let before_2 = track_2 - 0.1u
let before_3 = track_3 - 0.1u
meas tran sampled_2 find difference at=sample_2
meas tran sampled_3 find difference at=sample_3
meas tran settled_2 find difference at=before_2
meas tran settled_3 find difference at=before_3
meas tran vref_mean avg v(xdut.vref) from=before_2 to=sample_3

* error in LSB at the amplifier output, 2 VREF over 1024 codes
let lsb = 2*vref_mean/1024
let error_2_lsb = (sampled_2 - settled_2)/lsb
let error_3_lsb = (sampled_3 - settled_3)/lsb
let tracking_error_lsb = max(abs(error_2_lsb), abs(error_3_lsb))
print error_2_lsb error_3_lsb
print tracking_error_lsb
.endc
.end
