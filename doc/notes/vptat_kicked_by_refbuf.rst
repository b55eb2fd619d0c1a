VPTAT followed refbuf's tail
============================

During a conversion VREF rang by plus and minus 10 mV with a period of 2 to 3 us, and VPTAT moved by 5 mV
with it. refbuf's PMOS pair (w=384, l=4, n-well at its tail) couples several pF from the tail to its gate, and
VPTAT had nothing else but R2 (about 270 kOhm) to hold it. Each DAC trial pulled VREF down, the tail followed,
VPTAT followed the tail, and VPTAT then crept back with a time constant above 1 us.

A 20 pF MIM capacitor on VPTAT inside ptat now holds it during the kick. VREF recovers within about 1 us and
VPTAT moves by under 1 mV (hand run of the whole circuit at tt, schematic). A slow tail of about 0.25 mV on
VREF is still there, and cdac_settle is the bench that measures it.
