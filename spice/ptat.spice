* ptat

.subckt ptat VDD VSS VPTAT IB1 IB2 IB3 IB4

* delta-VBE pair, 1 : 24 in a 5 x 5 centroid
* Rows are listed top to bottom, so xq13 is the single unit at the centre.
* A ratio of 24 rather than 8 makes the nfet pair's offset, which follows the cascode drains, 1.5 times
* smaller against delta-VBE.
xq1 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq10 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq11 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq13 VSS VSS emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq14 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq15 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq16 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq17 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq18 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq19 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq20 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq21 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq22 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq23 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq25 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, three 27.2 kOhm units
xr1a rtop r1mid VSS sky130_fd_pr__res_high_po w=1.41 l=117
xr1b r1mid r1low VSS sky130_fd_pr__res_high_po w=1.41 l=117
xr1c r1low emit8 VSS sky130_fd_pr__res_high_po w=1.41 l=117

* nfet pair holds emit1 and rtop equal
* long and wide for a low VGS and little offset
xn1 ndrain1 ngate emit1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xn2 ndrain2 ngate rtop VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* nfet cascodes, so both pair drains sit at the same voltage
xnc1 ngate ncasc ndrain1 VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=4 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
xnc2 pcasc ncasc ndrain2 VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=4 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58

* cascode bias drops, 0.13 V each
xrn1 ncasc rn1 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrn2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrn3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrn4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrn5 rn4 ngate VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrp1 pgate rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrp3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrp4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xrp5 rp4 pcasc VSS sky130_fd_pr__res_high_po w=1.41 l=117

* pfet mirror, core branches
* Long devices, because in weak inversion DIBL turns the branches' drain difference, which follows VDD, into K.
xp1 pdrain1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
xpc1 ncasc pcasc pdrain1 VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
xp2 pdrain2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
xpc2 pgate pcasc pdrain2 VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16

* pfet mirror, VPTAT output, long like the core branches
xp3 pdrain3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
xpc3 VPTAT pcasc pdrain3 VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
* pfet mirror, bias outputs
* Short devices, since four times the gate area on pgate and pcasc slows the core's loop to 9 us.
* W of 82 rather than 96 offsets the short devices' lower threshold, within 9 % of the core current.
xp4 pdrain4 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xpc4 IB1 pcasc pdrain4 VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xp5 pdrain5 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xpc5 IB2 pcasc pdrain5 VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xp6 pdrain6 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xpc6 IB3 pcasc pdrain6 VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xp7 pdrain7 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58
xpc7 IB4 pcasc pdrain7 VDD sky130_fd_pr__pfet_01v8_lvt w=82 l=4 nf=16 ad=23.78 as=23.78 pd=164.58 ps=164.58

* start-up, kick node charged from VDD by its capacitor
* The kick pulls pgate and pcasc down until the running core turns on xsense, which discharges it to emit1.
* Pull both gates, because pcasc lags pgate through its string and a pgate pulled alone overshoots.
* Nothing flows once it is discharged, and its junction leakage of pA droops it by under 1 mV over a 100 us ramp.
xkick VDD kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xstart pgate kick emit1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartcasc pcasc kick emit1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense kick ngate emit1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_pgate pgate VSS 10f
cwire_ngate ngate VSS 10f
cwire_kick kick VSS 5f

.ends ptat
