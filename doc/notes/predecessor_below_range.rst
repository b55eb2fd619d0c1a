Predecessor rule refused conversions below the range
====================================================

The figure script refused every code 0 that was not clipped as a dead conversion after a reset. In two of the
30 mismatch_10n samples the input sat about 3.6 LSB below code 0, so both the judged conversion and its
predecessor read code 0 with a residue inside the 4 LSB that marks a clip, and the samples gave no figure.

A code 0 predecessor is now refused only before a judged code above 0, where a dead conversion shows. Code 0
after code 0 is judged by the 1 LSB distance like any other pair, and a unit test covers both cases. The two
samples then gave 20.9 % and 16.1 %.
