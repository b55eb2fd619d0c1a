* refbuf

.subckt refbuf VDD VSS IBIAS VIN VOUT

* bias input, same diode as every other receiver of a PTAT current
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* half-current copy into the tail master
xnm PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 7 uA
xpt TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=4 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58

* input pair, deep weak inversion for gm above 60 uS at 3.5 uA a side
* Tie the n-well to VDD, not to TAIL. Most of a weakly inverted gate's capacitance goes to the body,
* and a well on TAIL put several pF between each DAC kick and VIN. It costs about 0.15 V of headroom.
xpin MIRROR VIN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=111.36 as=111.36 pd=768.58 ps=768.58
xpip VOUT VOUT TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=111.36 as=111.36 pd=768.58 ps=768.58

* mirror load, wide for a VGS near VOUT in the VREF case
* Its drain sits near 0.36 V, so the drain difference sets a systematic offset of about 1.5 mV.
xnl MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=256 l=4 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58
xno VOUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=256 l=4 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58

* decoupling, 20 pF from four plates
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends refbuf
