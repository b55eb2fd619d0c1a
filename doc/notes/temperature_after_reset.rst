Temperature lost after reset in a control loop
==============================================

A hand study of refbuf set `option temp` and then called `reset`, and every analysis still ran at 27 C, as the
log's "TEMP =" line showed. Its variants were therefore all compared at 27 C. Hand decks that sweep temperature
now use one deck per temperature with .temp, or set the option after the reset, and the log's TEMP line is read
before a figure is used. The slope bench sets the option after its reset, and its three slopes differ as the
operating-point budget predicts.
