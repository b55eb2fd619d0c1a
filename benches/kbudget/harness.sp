* K budget of the PTAT core and the VREF buffer

* supply
vdd VDD 0 {vdd}

* PTAT core, K trim at its default word and VREF buffer as in the top level, the other bias outputs into receiver diodes
xptat VDD 0 VPTAT IB1 IB2 IB3 IB4 ptat
xgainbias IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvrbias IB3 IB3 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcompbias IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xktrim VDD 0 VPTAT VTRIM VDD 0 0 0 0 0 0 ktrim
xrefbuf VDD 0 IB2 VTRIM VREF refbuf
