Slope error under mismatch at the range ends
============================================

mismatch_200u gave errors up to 20.0 % over 30 samples at tt, 18 of them above the 3 % of the row, and
mismatch_10n up to 20.9 %, 10 of them above its 6 % (signoff sim, extracted log core and pairs). The 1 uA row hardly sees this, because 1 uA sits 34 codes from mid-scale, while
200 uA and 10 nA sit 500 codes from it, so every 0.1 % of K error moves them by half an LSB.

The transfer_op bench with 30 samples at tt, which takes the operating point of the analog path alone, gave
VREF = 268.0 mV with a sigma of 2.77 mV (1.03 %) and a sigma of 10.5 codes on the span from 10 nA to 200 uA.
Three changes were tried against it:

1. A delta-VBE ratio of 1 : 24 instead of 1 : 8, kept for the corners (``ptat_ratio_24.rst``). A first run of
   three samples with the ratio of 8 had given 9.5 % at 10 nA and 11.0 % at 200 uA.
2. The PTAT core's nfet pair four times wider: 2.40 mV.
3. The VPTAT output leg of the pfet mirror with four times the area at the same ratio: 2.73 mV.

Neither enlargement moved the sigma much, so neither device sets it alone. refbuf's pair and mirror, the pnp
arrays and the R1 and R2 strings were not tried one by one. The 3 % row needs a sigma about five times smaller,
which area alone would not give. These rows judge the untrimmed
converter. They stay open in ``signoff/pending``.

Fourth attempt, the PTAT mirror
-------------------------------

``make kbudget`` found most of the spread in the PTAT core's pfet mirror ("K budget by matched group" in the
project's doc folder), which the three attempts above never changed. Two units of source degeneration in each
mirror leg, a wider nfet pair and l=2 cascodes ("K spread from the PTAT mirror") cut VREF's sigma over the same
30 samples to 1.63 mV (0.61 %, transfer_op at commit 3c070c7). In the CI run of commit 030c508 mismatch_10n
gave up to 11.1 % (10 of 29 samples above 6 %) and mismatch_200u up to 12.7 % (17 of 29 above 3 %), extracted
log core and pairs, with sample 1 lost to the trim search's failure. The rows stay open. TRIM_K on the macro now
trims K on silicon, and the trimmed rows judge the trimmed converter.

