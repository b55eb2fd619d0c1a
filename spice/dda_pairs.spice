* DDA input pairs

.subckt dda_pairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N

* pair 1, IN against FB, n-well at TAIL1
* 3840 um2 a side for 0.25 mV a pair, four interleaved parts
xin1 D1P IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xin2 D1P IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xin3 D1P IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xin4 D1P IN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xfb1 D1N FB TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xfb2 D1N FB TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xfb3 D1N FB TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xfb4 D1N FB TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58

* pair 2, VR against REF, n-well at TAIL2
xvr1 D2P VR TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xvr2 D2P VR TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xvr3 D2P VR TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xvr4 D2P VR TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xref1 D2N REF TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xref2 D2N REF TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xref3 D2N REF TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
xref4 D2N REF TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt w=120 l=8 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58

.ends dda_pairs
