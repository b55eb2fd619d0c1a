* DDA pairs stand-in, 1 pF on IN with TAIL1 held still

.subckt dda_pairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N
vtail1 TAIL1 0 dc 1.2
etail2 TAIL2 0 VR 0 1
cgate IN D1P 1p
.ends dda_pairs
