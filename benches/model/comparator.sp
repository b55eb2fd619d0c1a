* comparator offset for the model

.param cm=0.75

* supply
vdd VDD_SOURCE 0 {vdd}
rdd VDD_SOURCE VDD 2

* input ramp, -1 mV to +1 mV and back, 10 uV a strobe
vdiff DIFF 0 pwl(0 -1m 200u 1m 400u -1m)
epos INP_SOURCE 0 value={cm + v(DIFF)/2}
eneg INN_SOURCE 0 value={cm - v(DIFF)/2}
rinp INP_SOURCE INP 1k
rinn INN_SOURCE INN 1k

* top-plate arrays as the load, 2.7 pF each
xloadp INP 0 sky130_fd_pr__cap_mim_m3_1 w=36.65 l=36.65
xloadn INN 0 sky130_fd_pr__cap_mim_m3_1 w=36.65 l=36.65

* strobe, 1 MHz with real edges
vclk CLK_SOURCE 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk CLK_SOURCE CLK 50

* bias as from the PTAT core, 1 uA
ibias VDD IBIAS dc 1u
xdut VDD 0 IBIAS INP INN CLK OUTP OUTN comparator

.control
save v(DIFF) v(OUTP) v(OUTN)
tran 10n 400u

* read each decision 50 ns before the strobe falls
linearize v(DIFF) v(OUTP) v(OUTN)
let outputs = v(OUTP) - v(OUTN)
let strobe = 1
while strobe < 400
  let index = 100*strobe + 95
  let decision = outputs[index]
  let input = v(DIFF)[index]
  echo "decision diff=$&input out=$&decision"
  let strobe = strobe + 1
end
.endc
.end
