Trim search operating points at 70 C
====================================

In the CI run of commit 030c508 the mismatch bench failed on sample 1, whose operating point at 70 C, 1 uA and
the trimmed word printed no code, and sample 15 gave a code of 885.5 at 1 uA and 977.4 at 200 uA at 70 C, where
its conversions and its points at 0 and 27 C put 1 uA near 479 and 200 uA near 1012. trimmed_1u and trimmed_200u
therefore read 5692 % and 39.5 % for sample 15, and the bench's row values are not usable. The other 28 samples
gave at most 5.42 %, 1.10 % and 2.31 % at 10 nA, 1 uA and 200 uA over 0, 27 and 70 C.

Cause
-----

Each point is a fresh ``op``. At 70 C and 1 uA the first Newton solve meets a singular matrix at the log core's
pnp emitters, and the dynamic gmin stepping that follows can end on a false solution of the reference path
(VPTAT about 0.49 V, and a DDA gain of -5). transfer_op showed the same at ff, 1 uA, with the four-unit mirror
and with the core before the degeneration, so the fragility is in the solve, not in one core. The converter's
transients start through ptat_start's kick and never meet it.

Attempts
--------

On a copy of sample 15's deck (hand runs of ngspice on the run folder's files):

1. ``.option noopiter``: the same false points.
2. The SPARSE solver in place of KLU: 1 uA still at 885.5, and 200 uA moved to 1012.3.
3. Each 0 C and 70 C point as a ``dc temp`` sweep from 27 C in steps of about 5 C, so that every solve starts
   from the last: 1 uA at 70 C came to 478.93 and 200 uA to 1012.31, and the 0 C points agreed with the
   ``op`` points within 0.002 LSB. 10 nA at 70 C moved by 0.10 LSB, and the fingerprint at 27 C after the last
   reset read 478.952 against 479.119, so the sweep leaves state behind that a reset does not clear.

4. A single point at 70 C with IIN 0.1 % off: sample 15 at 1.001 uA gave 479.015 with VREF at 0.3063 V, where
   1 uA gave 885.5 with VREF at 0.638 V (K of 21.6), and sample 1, whose solve at 1 uA failed in gmin and
   source stepping, gave 476.66 at 1.001 uA and 476.46 at 0.999 uA.

The fix is still open. The false solutions show themselves in VREF / VT, which is near 10.4 on the true one, so the
next step is for the trim search to print VREF with each point, refuse a point whose ratio lies outside about 8 to
13 or that printed nothing, and solve it again at 1.001 and then 0.999 times its current, correcting the code by
the fit's slope times the logarithm of that factor (0.10 codes). A point that fails all three must still fail the
sample. Each 0 C and 70 C point of the 30 samples must then be compared with its sweep from 27 C, and the bench
should print its conversion figures even when the trim search fails, so that mismatch_1u is judged.
