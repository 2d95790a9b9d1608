Division row without the poly plate
===================================

Without the 11.5 fF poly plate on the auxiliary gate the division row gave 0.255 % at tt and
0.479 % at ss_cold at fixed gate biases, and judged over the 32 codes of the macro the old layout
gave 0.401 % at tt even with the plate. The old blocks stood at only 14 to 19 times their gate
load once extracted, below the 20 to 1 budget, and no ratio of the two blocks held every corner
under 0.5 % (the best was 0.507 %). We enlarged both blocks by about 1.8 times (16.9 and 18.9 pF),
sized MIM to MIM from the extracted gate loads. The worst code now gives 0.221 %, 0.286 % and
0.287 % at tt, ss_cold and ff_hot (``signoff run signoff/wralin_core.toml``, extracted).

The larger blocks slowed the gate bias. With 8 kohm gate resistors Iq took 1.93 us to settle at
ss_cold against the 2 us limit, so the resistors were cut to 4 kohm, and it now settles in 1.46 us
(``signoff sim signoff/wralin.toml wake --corner ss_cold``, extracted).
