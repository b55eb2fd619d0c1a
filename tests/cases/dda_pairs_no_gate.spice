* DDA pairs stand-in with nothing on IN

.subckt dda_pairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N
etail1 TAIL1 0 IN 0 1
etail2 TAIL2 0 VR 0 1
.ends dda_pairs
