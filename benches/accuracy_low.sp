* burdenlog accuracy and tracking at 10 nA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

iin 0 iin dc 10n

.control
set wr_singlescale
set wr_vecnames
save v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.topp) v(xdut.topn) v(xdut.va) v(xdut.vr) v(xdut.vref) v(sample)

* judge the second conversion, after a first one that tracks from precharged arrays as every later one does
tran 20n 150.2u
wrdata accuracy_low v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.topp) v(xdut.topn)
echo "raw data=accuracy_low iin=1e-08 conversion=1 previous=0"

* tracking of the second and third conversions
let difference = v(xdut.va) - v(xdut.vr)
meas tran sample_1 when v(sample)=0.9 fall=2
meas tran sample_2 when v(sample)=0.9 fall=3

* tracking starts, each 17 us before its sampling edge
meas tran track_1 when v(sample)=0.9 rise=2
meas tran track_2 when v(sample)=0.9 rise=3

* settled values just before tracking, after 33 us with VA unloaded
let before_1 = track_1 - 0.1u
let before_2 = track_2 - 0.1u
meas tran sampled_1 find difference at=sample_1
meas tran sampled_2 find difference at=sample_2
meas tran settled_1 find difference at=before_1
meas tran settled_2 find difference at=before_2
meas tran vref_mean avg v(xdut.vref) from=before_1 to=sample_2

* error in LSB at the amplifier output, 2 VREF over 1024 codes
let lsb = 2*vref_mean/1024
let error_1_lsb = (sampled_1 - settled_1)/lsb
let error_2_lsb = (sampled_2 - settled_2)/lsb
let tracking_error_lsb = max(abs(error_1_lsb), abs(error_2_lsb))
print error_1_lsb error_2_lsb
print tracking_error_lsb
.endc
.end
