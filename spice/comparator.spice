* StrongARM comparator

.subckt comparator VDD VSS IBIAS INP INN CLK OUTP OUTN

* clock input and driver
xclkin CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkip CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkdn CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkdp CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias input, same diode as every other receiver of a PTAT current
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* preamplifier tail, 1 uA from the PTAT core
* A resistor tail lost half its current at the 0.62 V common mode of ss and 200 uA, and the gain with it.
* Wide enough to stay saturated with 0.1 V across it at that common mode.
xpt PTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* preamplifier pair, 320 um2 a device for 0.19 mV a device with the kit's 3.36 mV um
xpap PREN INP PTAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpan PREP INN PTAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58

* preamplifier loads, about 1.1 MOhm for a gain near 12
* Wide units, because their mismatch times nVT is input offset.
xrlp1 VDD rlp1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp2 rlp1 rlp2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp3 rlp2 rlp3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp4 rlp3 rlp4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp5 rlp4 rlp5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp6 rlp5 rlp6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp7 rlp6 rlp7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp8 rlp7 rlp8 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp9 rlp8 rlp9 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp10 rlp9 rlp10 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp11 rlp10 rlp11 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrlp12 rlp11 PREP VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln1 VDD rln1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln2 rln1 rln2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln3 rln2 rln3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln4 rln3 rln4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln5 rln4 rln5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln6 rln5 rln6 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln7 rln6 rln7 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln8 rln7 rln8 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln9 rln8 rln9 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln10 rln9 rln10 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln11 rln10 rln11 VSS sky130_fd_pr__res_high_po w=0.69 l=200
xrln12 rln11 PREN VSS sky130_fd_pr__res_high_po w=0.69 l=200

* StrongARM tail
xtail TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM pair, 8 um2 a device, its offset divided by the preamplifier gain
xinp DRAINP PREP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn DRAINN PREN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch, sized for offset
xlatnp LATCHP LATCHN DRAINP VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatnn LATCHN LATCHP DRAINN VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatpp LATCHP LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatpn LATCHN LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while CLK is low
xpreop LATCHP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreon LATCHN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpredp DRAINP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpredn DRAINN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffers give the latch outputs a load that does not depend on the held state
xbufp1n BUFP LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp1p BUFP LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufn1n BUFN LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufn1p BUFN LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufp2n SETB BUFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp2p SETB BUFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufn2n RESETB BUFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufn2p RESETB BUFN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set-reset latch, holds through precharge
xsetpa OUTP SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetpb OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetna OUTP SETB SETP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetnb SETP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetpa OUTN RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetpb OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetna OUTN RESETB RESETN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetnb RESETN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads
cwire_prep PREP VSS 10f
cwire_pren PREN VSS 10f

.ends comparator
