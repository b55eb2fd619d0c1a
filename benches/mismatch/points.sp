* burdenlog codes of the analog path by operating point

iin 0 iin dc 1u

.control

* Each code is the fractional code that an ideal converter gives, 511 + 512 (VA - VR) / VREF.

* fingerprint of the sample at the default word, 1 uA and the corner's temperature
op
let code = 511 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)
echo "fingerprint code=$&code"
destroy all

* operating points, one block a temperature and word

* fingerprint again after the resets, which must keep the sample's mismatch
reset
alter iin dc = 1u
op
let code = 511 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)
echo "fingerprint code=$&code"
.endc
.end
