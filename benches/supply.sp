* burdenlog supply current over one conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter.inc

iin 0 iin dc 1.4u

.control
save i(vdda) v(done)
tran 20n 100.6u
meas tran idd_mean avg i(vdda) from=50.5u to=100.5u
let idd_ua = -idd_mean * 1e6
print idd_ua
.endc
.end
