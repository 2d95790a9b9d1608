Two-tone figures that had not converged
=======================================

The two-tone bench reloads the circuit (``reset``) after every transient, because ngspice carries
a transient's state through coupled inductors into the next operating point. The reload also
dropped everything that had been set by command:

- The tolerances. The best-code run solved at reltol 1e-4 and every later run (fixed code, bypass)
  at ngspice's default 1e-3, so the improvement row compared runs made at two tolerances.
- The trim code. ``benches/sweep_points.py`` set a code once and looped over the input powers, so
  every point after the first ran at the deck's code 0. The datasheet's transistor points at
  codes 16 and 31 were wrong.

With the tolerances fixed, the figure still moved by up to 0.6 dB with the step near the
optimum. Two effects lay under that. The bias networks keep settling for several hundred
nanoseconds after the tones start (the auxiliary gate path is 4 kohm and more against 18.9 pF), and
a plain 100 ns record puts the tones' slow gain drift straight into the neighbouring IM3 bins.
At code 13 at tt, successive 100 ns windows of one run read -73.95 to -74.73 dBc, with the worse
product swapping sides every 50 ns. At steps of 1 ps and below the Newton tolerance on the node
voltages, through the DC blocks' large companion conductance, added its own error (1 ps gave
-74.13 dBc at reltol 1e-5 and -74.52 dBc at 1e-6).

We fixed it as follows:

- The transient tolerances (reltol 1e-5, abstol 1e-12, vntol 1e-7) stand in the decks' text, so the
  reload keeps them. The DC sweeps still tighten them by command and restore them afterwards.
- A two-tone run takes its trim code and LIN_EN and sets them itself.
- The record is 300 ns, three periods of the tone spacing, after 40 ns, and is read through a
  Blackman window. A coherent line then reaches only its two neighbouring bins on each side, so the
  tones and products, three bins apart, are read exactly, while the drift falls off steeply.
- The record is resampled by a cubic spline instead of straight lines.

The study and the convergence table are in the two-tone bench's notes (doc/twotone.rst).
``tests/test_macrobench.py`` fails if a run after the reload loses its code or its tolerances, and
``tests/test_spectrum.py`` holds the spectrum to a known cubic and to a settling gain.
