* comparator offset and hysteresis
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 cm=0.83
.include ../spice/comparator.spice

* supply
vdd VDD_SOURCE 0 {vdd}
rdd VDD_SOURCE VDD 2

* input ramp, -1 mV to +1 mV and back around the common mode
* Each strobe sees a step of 20 uV. The 30 samples trip between -0.52 and +0.57 mV, well inside the window.
* Both outputs rise together while the latch resolves, so each decision is read late in its strobe.
vdiff DIFF 0 pwl(0 -1m 100u 1m 200u -1m)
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

* bias from the PTAT core, 1 uA
ibias VDD IBIAS dc 1u

xdut VDD 0 IBIAS INP INN CLK OUTP OUTN comparator

.control
save v(DIFF) v(OUTP) v(OUTN) i(vdd)
tran 10n 200u 0 100n
meas tran idd_mean avg i(vdd) from=1u to=200u
let comparator_ua = -1e6*idd_mean
print comparator_ua

* read each decision 50 ns before the strobe falls
linearize v(DIFF) v(OUTP) v(OUTN)
let outputs = v(OUTP) - v(OUTN)
let up_v = 1
let down_v = 1
let strobe = 2
while strobe < 200
  let index = 100*strobe + 95
  if up_v > 0.5
    if strobe < 100
      if outputs[index] > 0
        let up_v = v(DIFF)[index]
      end
    end
  end
  if down_v > 0.5
    if strobe >= 100
      if outputs[index] < 0
        let down_v = v(DIFF)[index]
      end
    end
  end
  let strobe = strobe + 1
end

* a missing transition leaves 1 V, far outside any limit
let offset_mv = 1000*(up_v + down_v)/2
let hysteresis_mv = 1000*(up_v - down_v)
print offset_mv
print hysteresis_mv
.endc
.end
