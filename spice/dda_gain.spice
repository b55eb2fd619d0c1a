* DDA bias, summing load, output stage and feedback

.subckt dda_gain VDD VSS IBIAS TAIL1 TAIL2 D1P D1N D2P D2N VA VR FB

* bias input
* 0.15 V of degeneration on every folded sink, 30 kOhm units
xnb IBIAS IBIAS NB VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrnb1 NB rnb1 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrnb2 rnb1 rnb2 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrnb3 rnb2 rnb3 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrnb4 rnb3 rnb4 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrnb5 rnb4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130

* pfet master, 1 uA
xn1 VBPC IBIAS N1 VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrn11 N1 rn11 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrn12 rn11 rn12 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrn13 rn12 rn13 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrn14 rn13 rn14 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrn15 rn14 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130
* 200 kOhm sets 0.2 V across the tail devices
xrbp1 VBP rbp1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrbp2 rbp1 VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=100
xpmc VBP VBPC PM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 0.0625 uA an um of width at l=2 for the pfet mirror
xpm PM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tails, 2 uA each from one mirror
xpt1 PT1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpt1c TAIL1 VBPC PT1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpt2 PT2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpt2c TAIL2 VBPC PT2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascode and output sink bias, 0.25 uA
* The wide cascode diode over the lvt diode sets the folded nodes near 0.35 V, so the sinks stay saturated
* and pair 1 keeps its drain headroom at 10 nA, fast and 70 C.
xpt3 PT3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3c VBNC VBPC PT3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb VBNC VBNC VBN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv2 VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folded sinks, 1.25 uA a drain
* degenerated for 0.05 mV input offset each
xsd1p D1P IBIAS SD1P VSS sky130_fd_pr__nfet_01v8 w=30 l=8 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrsd1p1 SD1P rsd1p1 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1p2 rsd1p1 rsd1p2 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1p3 rsd1p2 rsd1p3 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1p4 rsd1p3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130
xsd1n D1N IBIAS SD1N VSS sky130_fd_pr__nfet_01v8 w=30 l=8 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrsd1n1 SD1N rsd1n1 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1n2 rsd1n1 rsd1n2 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1n3 rsd1n2 rsd1n3 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd1n4 rsd1n3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130
xsd2p D2P IBIAS SD2P VSS sky130_fd_pr__nfet_01v8 w=30 l=8 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrsd2p1 SD2P rsd2p1 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2p2 rsd2p1 rsd2p2 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2p3 rsd2p2 rsd2p3 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2p4 rsd2p3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130
xsd2n D2N IBIAS SD2N VSS sky130_fd_pr__nfet_01v8 w=30 l=8 nf=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrsd2n1 SD2N rsd2n1 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2n2 rsd2n1 rsd2n2 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2n3 rsd2n2 rsd2n3 VSS sky130_fd_pr__res_high_po w=1.41 l=130
xrsd2n4 rsd2n3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=130

* summing cascodes, 0.25 uA each
* Long and narrow, so each sits about 0.1 V above the bias diode's VGS.
xcd1p XP VBNC D1P VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2p XP VBNC D2P VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd1n XN VBNC D1N VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2n XN VBNC D2N VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load, XN side diode
* 0.2 V of degeneration for 0.05 mV input offset a device
xrln1 VDD rln1 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrln2 rln1 rln2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrln3 rln2 rln3 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrln4 rln3 LN VSS sky130_fd_pr__res_high_po w=0.69 l=212
xln XN XN LN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrlp1 VDD rlp1 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrlp2 rlp1 rlp2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrlp3 rlp2 rlp3 VSS sky130_fd_pr__res_high_po w=0.69 l=212
xrlp4 rlp3 LP VSS sky130_fd_pr__res_high_po w=0.69 l=212
xlp XP XN LP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage, 2.5 uA
* An lvt output device keeps XP between the summing cascodes and the mirror at every corner.
* A standard pfet needs 1.1 V of gate drive at ss and 0 C, which puts XP near 0.5 V and the cascodes in triode.
xout VA XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink VA VBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Miller compensation
* Rz of about 90 kOhm, twice 1/gm of the output device, puts the zero in the left half plane near the output pole.
xrz XP NZ VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcc NZ VA sky130_fd_pr__cap_mim_m3_1 w=86 l=86

* feedback string, ten 100 kOhm units a side
xru1 VA RU1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru2 RU1 RU2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru3 RU2 RU3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru4 RU3 RU4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru5 RU4 RU5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru6 RU5 RU6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru7 RU6 RU7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru8 RU7 RU8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru9 RU8 RU9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xru10 RU9 FB VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl1 FB RL1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl2 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl3 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl4 RL3 RL4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl5 RL4 RL5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl6 RL5 RL6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl7 RL6 RL7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl8 RL7 RL8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl9 RL8 RL9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl10 RL9 VR VSS sky130_fd_pr__res_high_po w=0.35 l=100

* pole cancellation at FB
xcf VA FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cwire_xp XP VSS 5f
cwire_xn XN VSS 5f
cwire_va VA VSS 10f
cwire_fb FB VSS 5f
cwire_nz NZ VSS 5f

.ends dda_gain
