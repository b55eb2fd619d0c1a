* Log core balance at equal currents

.include ../spice/logcore.spice

* both arrays at the reference current
iin 0 IN dc 1.4u
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

* second core at 2:1, a known VT ln 2 for the same formula
iin2 0 IN2 dc 2.8u
iref2 0 REF2 dc 1.4u
xlog2 IN2 REF2 0 logcore

.control
save v(IN) v(REF) v(IN2) v(REF2)
op

* difference of the two emitters
define offset_uv(a, b) 1e6*(a - b)
let balance_uv = abs(offset_uv(v(IN), v(REF)))
let ratio_mv = offset_uv(v(IN2), v(REF2))/1000

* VT ln 2 is 16.3 to 20.5 mV from 0 to 70 C. Print nothing unless the 2:1
* core reads inside 15 to 23 mV, so that a lost factor or sign leaves the
* row without a figure.
if ratio_mv > 15 and ratio_mv < 23
  print balance_uv
  print ratio_mv
else
  echo "logcore_balance: the 2:1 core reads $&ratio_mv mV, no figure printed"
end
.endc
.end
