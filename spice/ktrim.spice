* K trim string and tap selector

.subckt ktrim VDD VSS VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0

* input pairs
* The first inverter of each pair gives the bit's complement and the second its buffered copy, both from the rails.
* Minimum devices, since the word is static and each pair drives only gates.
xk0n k0_bar TRIM_K0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0p k0_bar TRIM_K0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk0bn k0 k0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0bp k0 k0_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1n k1_bar TRIM_K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p k1_bar TRIM_K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1bn k1 k1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1bp k1 k1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2n k2_bar TRIM_K2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p k2_bar TRIM_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2bn k2 k2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2bp k2 k2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk3n k3_bar TRIM_K3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3p k3_bar TRIM_K3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk3bn k3 k3_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3bp k3 k3_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk4n k4_bar TRIM_K4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4p k4_bar TRIM_K4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk4bn k4 k4_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4bp k4 k4_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk5n k5_bar TRIM_K5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5p k5_bar TRIM_K5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk5bn k5 k5_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5bp k5 k5_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk6n k6_bar TRIM_K6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk6p k6_bar TRIM_K6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk6bn k6 k6_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk6bp k6 k6_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine step between the two taps, on TRIM_K0
* A step is 0.08 % of the default tap, 210 Ohm, from four plates of 4 steps in parallel.
* Every resistor of the string has R1's width, so the kit's width corner moves no segment against another
* and the default word follows the untrimmed R2 at every corner.
xfinea tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfineb tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfinec tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfined tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439

* tap switches on TRIM_K0
* No current flows through them, so minimum devices serve and their resistance stays out of K.
xtap0 VTRIM k0_bar tap0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1 VTRIM k0 VPTAT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base of the string, nine R1 units and a shorter piece
* The piece sets the default word's resistance to the untrimmed R2, less the six conducting coarse switches.
xbase1 tap0 base1 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase2 base1 base2 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase3 base2 base3 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase4 base3 base4 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase5 base4 base5 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase6 base5 base6 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase7 base6 base7 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase8 base7 base8 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase9 base8 base9 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase10 base9 coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=15.790

* coarse segments of 2 to 64 steps on TRIM_K1 to TRIM_K6
* Each bit routes the string through its segment and a series switch, or around it through an equal bypass.
* One switch of the pair conducts in either state, so the switch resistance and its spread cancel in the step,
* and the two sit on one source node. Each segment has four parallel branches of four times its steps,
* two 32-step plates in series for 64, which keeps its mismatch to about 4 % of a step.
* The sources sit within 35 mV of VSS, so a full-rail gate gives about 8 Ohm at w=96, 0.003 % of K a switch.
xk1series segment1 k1 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk1bypass coarse1 k1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg1a segment1 coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.086
xseg1b segment1 coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.086
xseg1c segment1 coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.086
xseg1d segment1 coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.086
xk2series segment2 k2 coarse1 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk2bypass coarse2 k2_bar coarse1 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg2a segment2 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.378
xseg2b segment2 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.378
xseg2c segment2 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.378
xseg2d segment2 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.378
xk3series segment3 k3 coarse2 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk3bypass coarse3 k3_bar coarse2 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg3a segment3 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=27.962
xseg3b segment3 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=27.962
xseg3c segment3 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=27.962
xseg3d segment3 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=27.962
xk4series segment4 k4 coarse3 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk4bypass coarse4 k4_bar coarse3 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg4a segment4 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.131
xseg4b segment4 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.131
xseg4c segment4 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.131
xseg4d segment4 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.131
xk5series segment5 k5 coarse4 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk5bypass coarse5 k5_bar coarse4 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg5a segment5 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg5b segment5 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg5c segment5 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg5d segment5 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xk6series segment6 k6 coarse5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xk6bypass coarse6 k6_bar coarse5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg6a segment6 seg6a VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6a_upper seg6a coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6b segment6 seg6b VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6b_upper seg6b coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6c segment6 seg6c VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6c_upper seg6c coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6d segment6 seg6d VSS sky130_fd_pr__res_high_po w=1.41 l=115.468
xseg6d_upper seg6d coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.468

* decoupling, 20 pF from four plates
* refbuf's pair couples its gate-source capacitance from its tail onto its input, so VTRIM needs an AC ground
* that holds it while VREF recovers. The tap switch's few kOhm add little to the string's 260 kOhm.
xcv1 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv2 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv3 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv4 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends ktrim
