* log core law for the model

* both arrays, the reference at 1.4 uA
iin 0 IN dc 1u
iref 0 REF dc 1.4u
xlog IN REF 0 logcore

.control
compose currents values 10n 15n 22n 33n 47n 68n 100n 150n 220n 330n 470n 680n
+ 1u 1.4u 2.2u 3.3u 4.7u 6.8u 10u 15u 22u 33u 47u 68u 100u 150u 200u
let point = 0
while point < length(currents)
  let current = currents[point]
  alter iin dc = $&current
  op
  echo "core iin=$&current vin=$&v(IN) vref=$&v(REF)"
  destroy all
  let point = point + 1
end
.endc
.end
