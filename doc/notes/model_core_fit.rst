Log core law fit
================

The model's log core is one Gummel-Poon forward law for each array: an ideal term over the high-injection
factor, plus a recombination term. Its five parameters are fitted to 27 operating points of the extracted log
core from 10 nA to 200 uA. The first fit started every parameter from a fixed guess and let all five move
freely. At tt it stopped with a recombination exponent of -6.0 and a worst error of 0.58 mV, about 1.1 LSB at
VA, with the error bowed across the range (model bench, signoff sim, extracted log core).

The recombination exponent is now kept above 1 by fitting the logarithm of its excess over 1, and the fit starts
from the slope and intercept of the middle decades, with 5 % recombination at the lowest point and a knee far
above the range. It ends at an exponent of 1.67, an ideality of 1.008 and a knee of 5.2 mA for the array, close
to the kit's 1.64 and 14 times 0.39 mA, and its worst error at tt is 0.6 uV.
