Degenerated PTAT mirror lost K at ss
====================================

With four degeneration units a leg and l=1 cascodes, accuracy_10n gave 6.67 % at ss against its 6 % (signoff
sim of accuracy_low at tt, ss and ff, extracted log core and pairs, commit 4e8bdf0), where the core before the
degeneration gave 5.87 %. tt and ff did not get worse (3.98 % and 1.64 %).

Cause
-----

At ss, 0 C, 1.62 V the four units took 0.12 V out of branch 1, which left its pfet mirror device and its cascode
about 0.1 V each, close to the 4 VT that a device in weak inversion needs at 0 C. The short cascodes' DIBL then
moved the mirror's drains apart (11.8 mV on the pfet side and 5.1 mV on the nfet side, hand operating point),
and the nfet pair's offset rose to 156 uV against 82 uV before. VREF at ss over VREF at tt fell from 0.90914 to
0.90779 (transfer_op), which puts 10 nA about 0.75 LSB lower at ss against a fit made at tt. At 1.98 V both cores
gave the same VREF at ss.

Fix
---

Each attempt was judged on transfer_op at tt, ss and ff (signoff sim, extracted log core and pairs) by the ratio
of VREF at ss to VREF at tt, and on ptat_start at ss, whose row allows 50 us.

.. list-table::
   :header-rows: 1

   * - Attempt
     - VREF ss / tt
     - ptat_start at ss (us)
   * - core before the degeneration
     - 0.90914
     - 40.9
   * - four units, l=1 cascodes
     - 0.90779
     - 42.2
   * - three units, nfet pair w=768, nfet cascodes w=512, l=2
     - 0.90837
     -
   * - two units, the same pair and nfet cascodes, pfet cascodes w=384, l=2
     - 0.90851
     -
   * - the same with two units in the pfet cascode string
     - 0.90916
     - 49.9
   * - the same with start devices of w=2
     - 0.90916
     - 50.8
   * - two units, nfet pair w=384, mirror w=384 and bias legs w=164
     - 0.90893
     - 55.0
   * - two units, nfet pair w=384, l=8, nfet cascodes w=512, l=2, pfet cascodes w=384, l=2, two-unit pfet string
       (kept)
     - 0.90924
     - 44.9

The kept core has half the degeneration, and cascodes at l=2 whose DIBL is small. Two units in the pfet string
share branch 1's headroom between the mirror device and its cascode. Longer pfet cascodes at w=192 gave 0.90828,
because their higher VSG took the cascode's share of the headroom. The wide nfet pair slowed the start-up at ss
to within 0.2 us of its row, so the kept core uses the w=384 pair. The price is a larger mirror share of K's
spread, which "K spread from the PTAT mirror" records.
