* refbuf

.subckt refbuf VDD VSS IBIAS VIN VOUT

* bias input, same diode as every other receiver of a PTAT current
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* quarter-current copy into the tail master
* A quarter rather than a half frees 0.25 uA for the tail at the same total.
xnm PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 7.25 uA from 29 master units
* The cascoded follower loses the plain one's finite-gain share of closed-loop bandwidth, about 3 %.
* The extra 0.25 uA returns it, so VREF settles after a DAC kick as fast as before.
xpt TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=58 l=4 nf=29 ad=16.82 as=16.82 pd=116.58 ps=116.58

* input pair, deep weak inversion for gm above 60 uS at 3.6 uA a side
* Tie the n-well to WELL, not to TAIL. Most of a weakly inverted gate's capacitance goes to the body,
* and a well on TAIL put several pF between each DAC kick and VIN. It costs about 0.15 V of headroom.
xpin PDIN VIN TAIL WELL sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=111.36 as=111.36 pd=768.58 ps=768.58
xpip PDOUT VOUT TAIL WELL sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=111.36 as=111.36 pd=768.58 ps=768.58

* pair well, VDD through 10 MOhm and 22 pF to VSS
* A well on VDD put each gate's 1.9 pF to its body between a supply step and VIN, and VREF followed.
* The filter holds WELL at VDD in DC and still for DAC kicks, and passes a supply step with a time
* constant of 220 us (ff) to 330 us (ss). Its legs can lie under the plates.
xrwell1 VDD rwell1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell2 rwell1 rwell2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell3 rwell2 rwell3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell4 rwell3 rwell4 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell5 rwell4 rwell5 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell6 rwell5 rwell6 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell7 rwell6 rwell7 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell8 rwell7 rwell8 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell9 rwell8 rwell9 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell10 rwell9 rwell10 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell11 rwell10 rwell11 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell12 rwell11 rwell12 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell13 rwell12 rwell13 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell14 rwell13 rwell14 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell15 rwell14 rwell15 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell16 rwell15 rwell16 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell17 rwell16 rwell17 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell18 rwell17 rwell18 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell19 rwell18 rwell19 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrwell20 rwell19 WELL VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcw1 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcw2 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcw3 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcw4 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcw5 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcw6 WELL VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* well start-up switch, on until the bias has charged its gate
* With the filter and a diode from VDD alone, the well still charged for about 1 ms after a supply ramp,
* VPTAT followed its slope, and ptat_start took 44 to 51 us at ss. The switch holds WELL on VDD until about
* 80 us (ff) to 190 us (ss) after a fast ramp, and its pull-up draws nothing once START sits at VDD.
* A regular-threshold switch leaks little at VSG = 0, and with START at VSS it brings a well left 0.1 to 0.45 V
* low to within 10 mV of VDD in 1.4 to 3 us.
xwellstart WELL START VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* An eighth of a master unit's W/L, charging 1.8 pF, sets the delay.
xstartpull START PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcstart START VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* re-arm on every supply recovery
* A dip leaves START near the dipped supply and WELL about 0.45 V above it, and the switch with its gate at
* 1.0 V barely conducts once VDD returns. REARM discharges START on a supply rise of more than about 0.5 V
* within 10 us, and whenever VDD stands 0.3 V (ff, 70 C) or more above WELL, so the switch recharges the well.
* The plate lifts REARM by 97 to 99 % of a rise and holds it above 0.3 V for 20 to 40 us against the sink.
xcrearm VDD REARM sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* A 1/114 copy of the bias, about 9 nA, stands against the 0.5 uA of a 1 V/us edge.
* On a falling edge it conducts backwards and holds REARM above -0.33 V.
xrearmsink REARM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Slower returns leave the well as low as fast ones, so a narrow pfet gated by WELL also lifts REARM.
* At l=4 it leaks about 1 % of the sink's current at ff, 70 C, and trips there near VSG = 0.3 V.
xwellsense REARM WELL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Low threshold, since REARM reaches only 0.6 V when an ss supply returns from 1.0 V to 1.62 V.
xrearm START REARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair cascodes, gates at VSS
* They hold both pair drains near 0.6 to 0.8 V whatever VOUT is, so the pair sees no drain difference.
* W/L of 32 leaves the pair at least 0.15 V (ss, 0 C) and the input cascode 0.11 V (ff, 70 C).
* In the VR case near 0.68 V the output cascode nears triode, and the gain falls to about 50 dB at ff.
xpcin CASCODE_TOP VSS PDIN VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpcout VOUT VSS PDOUT VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* cascode bias from the input branch current
* 3.6 uA through about 49 kOhm puts the cascode gates about 0.17 V above the mirror gates,
* so both mirror drains sit near 0.1 V and the output cascode keeps 0.14 V at VOUT = 0.245 V.
* The drop follows the PTAT branch current, as the weak-inversion saturation voltage follows VT.
xrcas CASCODE_TOP MIRROR VSS sky130_fd_pr__res_high_po w=0.35 l=46

* low-voltage cascode mirror
* Equal mirror drains remove the systematic offset of the plain mirror, whose diode sat 0.1 V
* above VOUT and gave 2.1 mV at 0 C and 0.4 mV at 70 C.
xncin MIRROR CASCODE_TOP SIN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xncout VOUT CASCODE_TOP SOUT VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnl SIN MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=256 l=4 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58
xno SOUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=256 l=4 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58

* decoupling, 15 pF from four plates
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends refbuf
