DDA pairs failed latch-up spacing with a tap ring alone
=======================================================

The first drawing of dda_pairs tapped each pair's n-well only with a ring around the pair. Each row of fingers is
150 um long, so the middle of every row lay about 75 um from the nearest n-tap. The sign-off DRC of
`signoff run signoff/dda_pairs.toml` failed with 323 markers of Magic's rule LU.3 (p-diffusion within 15 um of an
n-tap). An n-tap strip, tied to the ring and so to the pair's common source, now runs above every row, and the
same run then passed DRC.
