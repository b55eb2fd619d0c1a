* K trim string and tap selector

.subckt ktrim VDD VSS VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0

* K falls by one fine step of 0.08 % for each step of the word, so every set bit shortens the string.
* The pins drive the switch gates straight from the digital side's rails, since the word is static,
* and only the tap pair needs a complement.

* complement of the lowest bit
* Minimum devices, since the word is static and the pair drives two gates.
xk0n k0_bar TRIM_K0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0p k0_bar TRIM_K0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine step between the two taps, on TRIM_K0
* A step is 0.08 % of the default tap, 210 Ohm, from four plates of 4 steps in parallel.
* Every resistor of the string has R1's width, so the kit's width corner moves no segment against another
* and the default word follows the untrimmed R2 at every corner.
xfinea tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfineb tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfinec tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439
xfined tap0 VPTAT VSS sky130_fd_pr__res_high_po w=1.41 l=2.439

* tap switches on TRIM_K0, the lower tap for a set bit
* No current flows through them, so minimum devices serve and their resistance stays out of K.
xtap0 VTRIM TRIM_K0 tap0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1 VTRIM k0_bar VPTAT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base of the string, nine R1 units and a shorter piece
* The piece sets the default word's resistance to the untrimmed R2, less the upper tap's fine step and the
* coarse segments' 62 steps and six switch allowances.
xbase1 tap0 base1 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase2 base1 base2 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase3 base2 base3 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase4 base3 base4 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase5 base4 base5 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase6 base5 base6 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase7 base6 base7 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase8 base7 base8 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase9 base8 base9 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xbase10 base9 coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=16.697

* coarse segments of 2 to 64 steps on TRIM_K1 to TRIM_K6, each shorted by its switch for a set bit
* Each segment has four parallel branches of four times its steps, two 32-step plates in series for 64,
* which keeps its mismatch to about 4 % of a step. Every segment is longer by one switch's 8 Ohm, so a shorted
* segment takes away exactly its steps and the string stays a straight line in the word.
* The switches' sources sit within 30 mV of VSS, so a full-rail gate gives about 8 Ohm at w=96, 0.003 % of K
* a switch, and their spread over corners and temperature is a tenth of that.
xk6short coarse6 TRIM_K6 coarse5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg6a coarse5 seg6a VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6a_upper seg6a coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6b coarse5 seg6b VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6b_upper seg6b coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6c coarse5 seg6c VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6c_upper seg6c coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6d coarse5 seg6d VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xseg6d_upper seg6d coarse6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.537
xk5short coarse5 TRIM_K5 coarse4 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg5a coarse4 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.606
xseg5b coarse4 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.606
xseg5c coarse4 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.606
xseg5d coarse4 coarse5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.606
xk4short coarse4 TRIM_K4 coarse3 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg4a coarse3 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.269
xseg4b coarse3 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.269
xseg4c coarse3 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.269
xseg4d coarse3 coarse4 VSS sky130_fd_pr__res_high_po w=1.41 l=57.269
xk3short coarse3 TRIM_K3 coarse2 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg3a coarse2 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=28.100
xseg3b coarse2 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=28.100
xseg3c coarse2 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=28.100
xseg3d coarse2 coarse3 VSS sky130_fd_pr__res_high_po w=1.41 l=28.100
xk2short coarse2 TRIM_K2 coarse1 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg2a coarse1 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.516
xseg2b coarse1 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.516
xseg2c coarse1 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.516
xseg2d coarse1 coarse2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.516
xk1short coarse1 TRIM_K1 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
xseg1a VSS coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.224
xseg1b VSS coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.224
xseg1c VSS coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.224
xseg1d VSS coarse1 VSS sky130_fd_pr__res_high_po w=1.41 l=6.224

* decoupling, 15 pF from four plates
* refbuf's pair couples its gate-source capacitance from its tail onto its input, so VTRIM needs an AC ground
* that holds it while VREF recovers. The tap switch's few kOhm add little to the string's 260 kOhm.
xcv1 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv2 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv3 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcv4 VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends ktrim
