Trim range that missed the hot crossing
=======================================

The first re-centring of the ladder only cut its offset, from 4.1 to 3.6 kohm at tt, which moved
every a3 null up four codes. It was checked at the three corners and over eight mismatch samples
at each (``signoff sim signoff/wralin.toml twotone --samples 8``, extracted core), where the nulls
lay between codes 6.6 and 22.6. The crossings then put the null at code
27.08 at ss transistors, 85 C and 1.62 V, just outside codes 4 to 27, and at code 7.05 at ff
transistors with high resistors (``make crossings``, extracted core).

The null moves with temperature as well as with the resistor corner. The ladder's drop is ITRIM
times a res_high_po resistance, which rises by only 3 % from 27 to 85 C, while the dVGS that
cancels a3 grows much faster with temperature. Read in ladder resistance, the nulls span 4.40 to 6.83 kohm (tt
values). A step of 143 ohm and an offset of 3.39 kohm put that span at codes 7 to 24, three codes
inside each end.

The wider step costs little. The least abs(a3) lies at most half a step from the null, and on
the extracted core the two-tone IMD3 at the best code is -65.4, -62.5 and -63.7 dBc at tt,
ss_cold and ff_hot (``signoff sim signoff/wralin.toml twotone --samples 8``).

The shorter offset also brought the steep null below the auxiliary device's gm'' peak into the
low codes. It changes sign below code 4 at ff_hot, in seven of its eight samples, in two tt
samples and at two crossings, and the search picked it in five of the 24 samples, where IMD3 is
-60.6 to -61.1 dBc against -63 to -66 dBc at the upper null. This stays open in signoff/pending.
