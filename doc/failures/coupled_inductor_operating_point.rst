False operating point after a transient with coupled inductors
==============================================================

The first packaged two-tone run at tt printed an IMD3 of -37.2 dBc with the auxiliary gates
pulled down, 13 dB worse than on the bare board, and the bench refused the improvement because
the main gate moved by 1.4 mV. Node x read 0.42 V instead of 0.64 V. An operating point taken
after the best-code transient, in the same session, put the die's VDD at 1.06 V behind a 1 nH
bond and 0.1 ohm, with 3.8 mA in the stage. That is no solution of the circuit. The same
operating point before any transient, or with the package's K couplings removed, was correct.

ngspice carries a transient's state into the next analysis through the coupled inductors. The
two-tone bench now reloads the circuit (``reset``) after every transient, and each later run sets
its pins, tones and sweep gains again. The bare board has no coupled inductors, so the false
solution was not seen there. The packaged S-parameter bench resets before every case as well.
