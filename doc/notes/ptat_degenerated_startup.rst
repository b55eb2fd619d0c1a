Degenerated PTAT mirror started slowly at ss
============================================

With four units of source degeneration on the pfet mirror, the nfet pair four times wider and the original
start-up, ptat_start gave 43.8 us at tt and 62.4 us at ss against 50 us (signoff sim, schematic). Three causes
showed in the waveforms.

1. xsense copies the nfet pair at its VGS. The wider pair ran 46 mV lower, so the w=1 sense device carried a
   quarter of its former current and left the kick on for about 70 us after the core had started. The core
   overshot and VPTAT came down with R2 and its 15 pF.
2. The degenerated diode holds pgate much less firmly than the plain one, whose current rose exponentially as
   pgate fell. On the fast ramp at tt the start devices pulled pgate 0.4 V below its final value.
3. At ss, 0 C the regular start devices had a VGS near their threshold, since their sources sit on emit1. On the
   slow ramp they did not pull pgate until VDD stopped rising, and the large nfet gates then charged from the
   degenerated branch-1 current alone.

The sense device is now w=16, a third of the pair's W/L against a sixteenth before. The start devices are
low-threshold (w=1, l=2), and a third one, xstartn, charges ngate from VDD as a follower of the kick. It is off
once the kick sits at emit1, 0.4 V below ngate. With the short pfet cascodes described in "Wide pfet cascodes
slowed the degenerated core's loop", ptat_start gives 35.2 us at tt, 41.8 us at ss and 29.4 us at ff, and 29.0
to 42.7 us at the crossings (signoff sim, schematic).
