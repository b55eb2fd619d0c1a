* burdenlog codes of the analog path by operating point

iin 0 iin dc 1u

.control
compose temperatures values 27
compose words values 64
compose currents values 1e-06
let supply = 1.8

* fingerprint of the sample at the default word, 1 uA and the corner's temperature
op
let code = 512 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)
echo "fingerprint code=$&code"
destroy all

let place = 0
while place < length(temperatures)
  let temperature = temperatures[place]

  * Set the temperature after the reset, which would drop it.
  reset
  option temp = $&temperature
  let entry = 0
  while entry < length(words)
    let word = words[entry]

    * set the trim word, one source a bit
    let level = supply*(floor(word/64) - 2*floor(word/128))
    alter vtrim_k6 dc = $&level
    let level = supply*(floor(word/32) - 2*floor(word/64))
    alter vtrim_k5 dc = $&level
    let level = supply*(floor(word/16) - 2*floor(word/32))
    alter vtrim_k4 dc = $&level
    let level = supply*(floor(word/8) - 2*floor(word/16))
    alter vtrim_k3 dc = $&level
    let level = supply*(floor(word/4) - 2*floor(word/8))
    alter vtrim_k2 dc = $&level
    let level = supply*(floor(word/2) - 2*floor(word/4))
    alter vtrim_k1 dc = $&level
    let level = supply*(word - 2*floor(word/2))
    alter vtrim_k0 dc = $&level

    * code of the analog path at each current
    let point = 0
    while point < length(currents)
      let current = currents[point]
      alter iin dc = $&current
      op
      let code = 512 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)
      echo "point temp=$&temperature word=$&word iin=$&current code=$&code"
      destroy all
      let point = point + 1
    end
    let entry = entry + 1
  end
  let place = place + 1
end

* fingerprint again after the resets, which must keep the sample's mismatch
reset
alter iin dc = 1u
op
let code = 512 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)
echo "fingerprint code=$&code"
.endc
.end
