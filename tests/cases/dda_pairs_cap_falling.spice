* DDA pairs stand-in, a junction on IN reverse biased from 0 V, 0.8090 pF at 0.37 V and 0.6831 pF at 0.8 V

.subckt dda_pairs VDD TAIL1 TAIL2 IN REF FB VR D1P D1N D2P D2N
etail1 TAIL1 0 IN 0 1
etail2 TAIL2 0 VR 0 1
djunction 0 IN junction
.model junction d(cjo=1p vj=0.7 m=0.5)
.ends dda_pairs
