Model sweep
===========

``make sweep`` runs IMD3 against input power (-30 to -6 dBm a tone in 2 dB steps) and trim code
(0 to 31) on the Verilog-A model at tt, ss_cold and ff_hot, and two-tone points on the transistors
at tt beside it (codes 0, 16 and 31 at -26, -20, -14 and -8 dBm). Each corner's coefficients come
from one DC sweep a code on the extracted core, at the step of the smallest envelope, fitted over
the envelope of each power. The runs are ``signoff sim benches/sweep.toml sweep --corner CORNER``
and ``signoff sim benches/sweep.toml sweep_points --corner tt``, and
``scripts/sweep_record.py`` writes the record, ``build/sweep/record.txt``, which keeps a failed
run as well.

The figures below are from ``make datasheet`` (which runs ``make sweep`` first) on a clean clone on
2026-12-23, while CI ran beside it on the same cores. All four runs ended with exit 0. On one
thread each the sweep took 26 minutes at tt, where nearly every DC point needs gmin stepping at the
search's tolerances, 12 minutes at ss_cold and 5 minutes at ff_hot, and the transistor points 16
minutes.

Model
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - Least ``|a3|`` at -20 dBm
     - Model IMD3 there
     - Worst code at -20 dBm
     - Worst code at -14 dBm
   * - tt
     - 17
     - -86.9 dBc
     - 31, -52.8 dBc
     - -40.7 dBc
   * - ss_cold
     - 10
     - -81.8 dBc
     - 31, -48.2 dBc
     - -35.7 dBc
   * - ff_hot
     - 3
     - -98.2 dBc
     - 31, -55.8 dBc
     - -43.9 dBc

- The worst code rises 2 dB a dB up to -12 dBm at every corner, as a cubic does.
- At ff_hot the least ``|a3|`` at -20 dBm is the steep null below the auxiliary device's gm'' peak at
  code 3 (the trim_range item in signoff/pending), and the upper null is at code 17.
- As the power rises, the fit over the wider envelope moves the upper null up, at tt to codes 19,
  20 and 24 at -10, -8 and -6 dBm.

Transistors against the model, tt
---------------------------------

.. list-table::
   :header-rows: 1

   * - Power a tone
     - Code 0: transistors, model
     - Code 16: transistors, model
     - Code 31: transistors, model
     - Cascode margin, codes 0, 16, 31
   * - -26 dBm
     - -74.0, -86.2 dBc
     - -77.0, -84.5 dBc
     - -64.2, -64.9 dBc
     - 0.81, 0.86, 0.87 V
   * - -20 dBm
     - -61.4, -74.8 dBc
     - -65.4, -72.5 dBc
     - -52.5, -52.8 dBc
     - 0.63, 0.72, 0.74 V
   * - -14 dBm
     - -47.8, -71.3 dBc
     - -55.6, -58.9 dBc
     - -41.7, -40.7 dBc
     - 0.25, 0.42, 0.48 V
   * - -8 dBm
     - -26.0, -48.6 dBc
     - -36.5, -40.6 dBc
     - -34.2, -30.7 dBc
     - -0.12, -0.07, -0.01 V

Where the model holds:

- At code 31, where the auxiliary device does little and a3 is large, the model is within 1 dB of
  the transistors from -26 to -14 dBm. This is the regime of the model_agreement row.
- Near the a3 null (code 16 at tt, next to the best code 17) and at code 0, where the auxiliary
  device over-cancels, the model reads 7 to 23 dB better than the transistors. There the cubic's a3
  is small and the terms that it leaves out (a5 and above, the gate capacitances, the drain) set
  the floor. The model's IMD3 at the null is not a prediction of the stage.
- At -8 dBm the cascode leaves saturation on the envelope peaks at every code, the stage is 0.2 to
  0.9 dB compressed, and the model is off by 3.5 to 23 dB.
