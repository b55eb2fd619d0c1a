* burdenlog codes of the analog path by operating point

iin 0 iin dc 1u

.control

* Each code is the fractional code that an ideal converter gives, 511 + 512 (VA - VR) / VREF, and each point
* prints the slow nodes of the reference path, by which the tool refuses a state that has not settled.

* operating points
.endc
.end
