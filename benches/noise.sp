* noise of the analog path at VA - VR

.include ../spice/logcore.spice
.include ../spice/dda_pairs.spice
.include ../spice/dda_gain.spice
.include ../spice/ptat.spice
.include ../spice/ktrim.spice
.include ../spice/refbuf.spice

* supply
vdd VDD 0 {vdd}

* log core, bias and references as in the top level, with the sense-FET's 2 pF and the trim at word 64
iin 0 IN dc 1u ac 1
cin IN 0 2p
iref 0 REF dc 1.4u
cref REF 0 1p
xlog IN REF 0 logcore
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xcompbias IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim VDD 0 VPTAT VTRIM VDD 0 0 0 0 0 0 ktrim
xrefbuf VDD 0 IB2 VTRIM VREF refbuf
xvrbuf VDD 0 IB3 REF VR refbuf
xpairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N dda_pairs
xgain VDD 0 IB1 TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB dda_gain

* P array as the load of VA while it tracks
xload VA 0 sky130_fd_pr__cap_mim_m3_1 w=36.65 l=36.65

* Total noise of VA - VR from 1 Hz to 10 MHz in LSB rms at each end of the range and at the reference.
* The arrays sample this wideband noise, so the integral to well above the amplifier's bandwidth is the estimate.
.control
compose currents values 10n 1.4u 200u
let results = vector(3)
let point = 0
while point < length(currents)
  let current = currents[point]
  alter iin dc = $&current
  op
  let lsb = 2*v(VREF)/1024
  set lsb_v = $&lsb
  noise v(VA,VR) iin dec 20 1 10meg
  setplot noise2
  let noise_lsb = onoise_total/$lsb_v
  let results[point] = noise_lsb
  echo "noise iin=$&current noise_v=$&onoise_total noise_lsb=$&noise_lsb"
  setplot const
  destroy all
  let point = point + 1
end
let noise_10n_lsb = results[0]
let noise_ref_lsb = results[1]
let noise_200u_lsb = results[2]
print noise_10n_lsb noise_ref_lsb noise_200u_lsb
.endc
.end
