10 nA stretch row out of reach with this core
=============================================

accuracy_10n_stretch asks for 3 % at 10 nA. The first cut read 3.31 % at ss and 1.36 % at tt on integer codes,
and the review of the first cut expected the row to be met once the tracking error was removed. The tracking
error had the other sign to the law's, so removing it lowered the 10 nA code. Three changes were recorded, each
judged with |fractional - fit| + 0.5 LSB (signoff sim, accuracy_low):

1. The precharge that removed the tracking error, with the 1 : 8 PTAT core: the fractional code sat 5.55 LSB
   below the fit at ss and 3.06 LSB below it at tt, which with the half LSB is 6.2 % and 3.6 % (schematic,
   accuracy_low before its deck was repaired). With the tracking error still in, the repaired deck had given
   4.04 % at ss and 1.98 % at tt.
2. The 1 : 24 PTAT core, which reduced K's spread over the corners: the operating-point study moved the 10 nA
   code at ss up by 0.6 LSB.
3. The N array's precharge raised to 0.64 V, which cut the remaining tracking error at ss from 0.49 LSB to
   0.21 LSB (extracted log core and pairs). accuracy_low then gave 3.96 % at tt, 5.87 % at ss and 1.91 % at ff.

The rest is the pnp law. Each of the 14 devices carries 0.7 nA at 10 nA, where the kit's model sends several
percent of the emitter current through its recombination term (ISE, NE = 1.64), more when cold. The
operating-point study puts 10 nA 3.3 LSB below the line through 100 nA and 100 uA at tt and 5.6 LSB below it at
ss. Fewer devices would raise the current density, but the array's count also sets the high-injection error at
200 uA, where accuracy at ss already uses 2.2 % of its 3 %. The row stays printed as unmet.
