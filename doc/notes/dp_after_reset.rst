DAC bits undriven after a simulator reset
=========================================

Once DP held every bit set through tracking, the slope bench read 88 codes a decade at 27 and 70 C against 231
at 0 C. Its decks reset ngspice before each temperature, and in every transient after the first the DP9 bridge
stayed low while the logic held DP9 high, so the MSB never switched and every code came out 512 high. d_cosim
after a reset drives only the outputs that change, and the bridges start low, so an output that the logic holds
high from reset onward is never driven.

DP now stays low from reset until the first precharge, as it did before the precharge was added, and the slope
bench again reads a dead first conversion after each reset and real conversions after it (hand run at tt,
27 and 70 C).

Every flop of the logic now resets to 0, so every output is low in reset, as the bridges start after a reset,
and no output is left undriven. The slope bench reads a real first conversion in every transient and judges the
second at each current, with the same codes as before within 0.027 LSB (signoff sim slope at tt, ss and ff,
commits 6111e4b and b5c5621).
