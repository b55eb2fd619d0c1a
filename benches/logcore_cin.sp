* Log core capacitance on IN and REF

.include ../spice/logcore.spice

* bottom of the range, AC current into IN
iin 0 IN dc 10n ac 1
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

* second core, AC current into REF at the reference current
iin2 0 IN2 dc 10n
iref2 0 REF2 dc 1.4u ac 1
xlog2 IN2 REF2 0 logcore

* known load, 200 fF across 2.6 Mohm, read by the same formula
ical 0 CAL dc 0 ac 1
rcal CAL 0 2.6meg
ccal CAL 0 200f

.control
save v(IN) v(REF2) v(CAL)
ac lin 1 10k 10k

* capacitance from the admittance's imaginary part
define cap_pf(z) real(1e12*imag(1/z)/(2*pi*frequency))
let cin_pf = cap_pf(v(IN))
let cref_pf = cap_pf(v(REF2))
let cal_pf = cap_pf(v(CAL))

* Print nothing unless the known load reads within 1 %, so that a broken
* formula leaves the rows without a figure.
if abs(cal_pf - 0.2) < 0.002
  print cin_pf
  print cref_pf
else
  echo "logcore_cin: the 200 fF reference reads $&cal_pf pF, no figure printed"
end
.endc
.end
