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

The figures below are from ``make datasheet`` (which runs ``make sweep`` first) on the design of
the CI run at ea87a28, with the two-tone bench's 300 ns windowed record, while that CI run shared
the cores for the first 7 minutes. All four runs ended with exit 0. On one thread each the sweep
took 23 minutes at tt, where nearly every DC point needs gmin stepping at the search's tolerances,
9 minutes at ss_cold and 6 minutes at ff_hot, and the transistor points 26 minutes. Each bench may
run for an hour. The transistor points of earlier records at codes 16 and 31 ran at code 0 after
their first power, because the reload after each transient restored the deck's code; every point
now sets its own code.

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
     - -126.1 dBc
     - 31, -54.1 dBc
     - -42.0 dBc
   * - ss_cold
     - 10
     - -91.8 dBc
     - 31, -49.7 dBc
     - -37.2 dBc
   * - ff_hot
     - 7
     - -119.7 dBc
     - 31, -56.7 dBc
     - -44.7 dBc

- The worst code rises 2 dB a dB up to -12 dBm at every corner, as a cubic does.
- At ff_hot the least ``|a3|`` at -20 dBm is the steep null below the auxiliary device's gm'' peak at
  code 7 (the trim_range item in signoff/pending), and the upper null is near code 15.
- As the power rises, the fit over the wider envelope moves the least ``|a3|`` at tt from code 17
  to the steep null, codes 3 to 5 from -10 to -6 dBm.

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
     - -73.6, -81.8 dBc
     - -81.7, -88.5 dBc
     - -65.4, -66.2 dBc
     - 0.82, 0.86, 0.87 V
   * - -20 dBm
     - -61.0, -69.6 dBc
     - -69.7, -76.5 dBc
     - -53.6, -54.1 dBc
     - 0.65, 0.73, 0.75 V
   * - -14 dBm
     - -47.4, -56.0 dBc
     - -58.0, -64.2 dBc
     - -42.6, -42.0 dBc
     - 0.29, 0.45, 0.51 V
   * - -8 dBm
     - -27.0, -40.2 dBc
     - -38.2, -47.9 dBc
     - -34.4, -30.9 dBc
     - -0.10, -0.05, 0.03 V

Where the model holds:

- At code 31, where the auxiliary device does little and a3 is large, the model is within 1 dB of
  the transistors from -26 to -14 dBm. This is the regime of the model_agreement row.
- Near the a3 null (code 16 at tt, next to the DC pick at code 17) and at code 0, where the
  auxiliary device over-cancels, the model reads 6 to 9 dB better than the transistors from -26
  to -14 dBm. The gap is flat with drive and both rise 2 dB a dB, so it is a third-order term that
  the DC sweep behind the model cannot see, and not a5. Second-order products at 2f and at the
  10 MHz tone difference flow through the source return, node x, the cascode gate and the gates,
  and mix with the tones again. Made ideal one at a time on the extracted core at tt, each of these
  moves the two-tone optimum by up to two codes towards the DC pick, and all of them together bring
  it to code 16 on the bare board (Second-order terms of the stage, Results). The model's IMD3 at
  the null is therefore not a prediction of the stage.
- At -8 dBm the cascode leaves saturation on the envelope peaks at codes 0 and 16 and keeps 0.03 V
  at code 31, the stage is 0.2 to 0.8 dB compressed, and the model is off by 3.5 to 13.2 dB.
