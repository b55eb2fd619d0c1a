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

What the points were
--------------------

A later reading of sample 15's log showed that the false points were not a false DC solution but ngspice's
transient fallback. After Newton, gmin stepping and source stepping fail, ngspice runs a transient of 10 us from
zero and reports its last state as the operating point. At 70 C, 1 uA that state still had VPTAT at 0.626 V
against 0.307 V, VREF / VT at 21.6, refbuf's well start-up gates and wells charging and the DDA mid-slew. The
sign-off's runs and the command benches now lengthen that fallback to 1 ms (``optran 1 1 1 1u 1m 0`` in their
.spiceinit), which is long enough for the reference path's start-up to end.

Fix
---

The trim search now lives in its own bench, trim, so a sample whose search fails loses only the trim rows, and
the mismatch bench converts 10 nA, 1 uA and 200 uA before trim on every sample. Each operating point of the search
prints the slow nodes of the reference path, and ``tools/trim.py`` refuses a point unless all of these hold:

- VREF / VT lies between 8 and 13 (10.4 on the true solution),
- both buffers' well start-up gates and wells sit within 10 mV of VDDA, as they do in DC,
- the PTAT kick sits within 10 mV of its emitter,
- VTRIM sits on its tap, between 0.01 % above and 0.12 % below VPTAT,
- the amplifier's gain (VA - VR) / (IN - REF) lies between 1.7 and 2.3,
- the log names the temperature that was asked for, and ngspice reported no failed solve inside the point.

A refused point is solved again in a run of its own at 1.001 and then at 0.999 times its current, and its code
is moved back by the fit's slope times the logarithm of that factor (0.1 codes). A point refused at all three
currents fails the sample. The unit tests feed the tool sample 15's unsettled state and a point that printed no
values, and check that each is refused with its reason.

In a ``signoff sim`` run of the trim bench on samples 1 and 2 at tt (schematic with the extracted log core and
pairs), sample 1 chose word 77, and its point at 70 C, 1 uA, word 77 failed at its own current (the 1 ms fallback
stopped with a time step too small at a log core pnp) and at 1.001 times it, and settled at 0.999 times it. Sample
2 needed no retry.

In the CI run of commit d546232 every operating point of the 30 samples settled at its own current, and no
sample needed a retry. refbuf had gained the devices of its well re-arm by then, which changed every sample's
draws, so samples 1 and 15 were no longer the same circuits.
