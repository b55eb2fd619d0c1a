* DDA pairs stand-in, pair 1 balanced at FB = IN + 1 mV and pair 2 at REF = VR - 0.5 mV

.subckt dda_pairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N
etail1 TAIL1 0 IN 0 1
b1p TAIL1 D1P i = 1u + 10u*(v(FB) - v(IN) - 1m)
b1n TAIL1 D1N i = 1u - 10u*(v(FB) - v(IN) - 1m)
etail2 TAIL2 0 VR 0 1
b2p TAIL2 D2P i = 1u + 10u*(v(REF) - v(VR) + 0.5m)
b2n TAIL2 D2N i = 1u - 10u*(v(REF) - v(VR) + 0.5m)
.ends dda_pairs
