Two-tone bench
==============

``benches/twotone.py`` measures the stage as the specification's rows state it: 900 and 910 MHz at
-20 dBm a tone from 50 ohm, through the board's coils, into 50 ohm. The trim search picks the
code with the least swept a3 from DC sweeps of the whole stage, and the transients then run on
the macro as ``cells/wralin.spice`` wires it, at that code, at the fixed code 12 and with the
auxiliary gates pulled down at equal delivered power. ``wralin/macrobench.py`` holds the search and
the transient, which the model bench and the sweep points share.

Transient and spectrum
----------------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Time step (maximum and print)
     - 4 ps, trapezoidal
   * - Tolerances, in the deck's text
     - reltol 1e-5, abstol 1e-12, vntol 1e-7
   * - Settling before the record
     - 40 ns
   * - Record
     - 300 ns, three periods of the tone spacing
   * - Window
     - Blackman (0.42, 0.5, 0.08)
   * - Resampling onto the record's grid
     - cubic spline through the solver's points

Each run sets its own trim code and LIN_EN, and the circuit is reloaded after every transient
(doc/failures/coupled_inductor_operating_point.rst). The reload keeps the tolerances because
they stand in the deck's text. The DC sweeps of the search tighten them by command (reltol 1e-7)
and restore the deck's values afterwards.

The bias networks keep settling under drive for several hundred nanoseconds after the tones
start, and a plain 100 ns record read that drift into the IM3 bins. The window confines every
coherent line to its two neighbouring bins on each side. The tones and their products sit three
bins apart in a 300 ns record, so each is read exactly, and the drift's leakage falls off steeply
(doc/failures/twotone_reload_and_record.rst).

Where the error came from
-------------------------

We took code 13 at tt, the two-tone optimum, and read the same runs in several ways (extracted
core, bias blocks as schematics, outside CI). The old figure is a plain 100 ns record after 60 ns
with straight-line resampling, the new one the bench as it is now.

.. list-table::
   :header-rows: 1

   * - Term
     - Effect on IMD3 at code 13
   * - Straight lines against a spline between solver points
     - under 0.001 dB, since ngspice holds its step at the 4 ps maximum (spread 0.007 ps)
   * - The same on steps that follow the envelope, a known cubic at -90 dBc
     - 1.6 dB with straight lines, under 0.01 dB with the spline (``tests/test_spectrum.py``)
   * - Start of the plain 100 ns record, 60 to 560 ns, one 660 ns run at 4 ps
     - -73.95 to -74.73 dBc, settling towards -74.49
   * - Start of the windowed 300 ns record, 0 to 210 ns, the same run
     - -74.475 to -74.498 dBc
   * - reltol 1e-5 against 1e-3 (the runs after the old reload)
     - about 3 dB at code 12 (design review, PR-5)
   * - Step of 1 ps at reltol 1e-5 against 1e-6
     - 0.39 dB

Linear resampling was not the error on ngspice's near-uniform steps, but the spline removes it
on any grid. The drift in the plain record was the largest term at 4 ps, and at steps of 1 ps
and below the Newton tolerance became one, because the DC blocks' companion conductance (2C/h,
34 S at 1 ps) turns the allowed voltage error into charge.

Convergence at the optimum
--------------------------

The code scan at 4 ps and reltol 1e-5 (``benches/twotone.py``'s transient on codes 9 to 17, tt)
found the optimum at code 13, against the least swept a3 at code 17:

.. list-table::
   :header-rows: 1

   * - Code
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
   * - IMD3 (dBc)
     - -72.35
     - -72.29
     - -72.80
     - -73.71
     - -74.49
     - -74.12
     - -72.23
     - -69.74
     - -67.36

At the optimum and both neighbours we then halved the step three times and cut reltol by ten.
Run time is one transient of 340 ns on one thread.

.. list-table::
   :header-rows: 1

   * - Step
     - Method
     - reltol
     - Code 12 (dBc)
     - Code 13 (dBc)
     - Code 14 (dBc)
     - Run time
   * - 4 ps
     - trap
     - 1e-5
     - -73.71
     - -74.49
     - -74.12
     - 140 s
   * - 4 ps
     - gear
     - 1e-5
     - -73.70
     - -74.49
     - -74.12
     - 140 s
   * - 4 ps
     - trap
     - 1e-6
     - -73.70
     - -74.48
     - -74.11
     - 140 s
   * - 4 ps
     - trap
     - 1e-7
     - not run
     - -74.48
     - not run
     - 155 s
   * - 2 ps
     - trap
     - 1e-5
     - -73.77
     - -74.58
     - -74.22
     - 237 s
   * - 2 ps
     - gear
     - 1e-5
     - not run
     - -74.56
     - not run
     - 234 s
   * - 2 ps
     - trap
     - 1e-6
     - -73.70
     - -74.49
     - -74.11
     - 270 s
   * - 1 ps
     - trap
     - 1e-5
     - -73.43
     - -74.13
     - -73.76
     - 480 s
   * - 1 ps
     - gear
     - 1e-5
     - not run
     - -74.19
     - not run
     - 434 s
   * - 1 ps
     - trap
     - 1e-6
     - -73.73
     - -74.52
     - -74.15
     - 450 s
   * - 1 ps
     - trap
     - 1e-7
     - not run
     - -74.48
     - not run
     - 521 s
   * - 0.5 ps
     - trap
     - 1e-5
     - -73.30
     - -74.04
     - -73.74
     - 780 s
   * - 0.5 ps
     - trap
     - 1e-6
     - -73.30
     - -74.04
     - -73.74
     - 730 s
   * - 0.5 ps
     - trap
     - 1e-7
     - not run
     - -74.04
     - not run
     - 974 s
   * - 0.5 ps
     - gear
     - 1e-6
     - not run
     - -74.15
     - not run
     - 867 s

At 4 ps the setting is converged. Halving it to 2 ps, or cutting reltol to 1e-6 or 1e-7, moves
IMD3 by at most 0.012 dB at any of the three codes, and gear agrees with trap within 0.006 dB.
At 1 ps reltol 1e-5 is not tight enough (0.39 dB at code 13), and with 1e-7 the 1 ps run is back
within 0.01 dB of the 4 ps figure. The third halving, to 0.5 ps, moved IMD3 by 0.3 to 0.45 dB at
every code and did not follow reltol from 1e-5 to 1e-7, vntol of 1e-9 with abstol of 1e-14 and
chgtol of 1e-16, or device bypass turned off. We did not find its cause, so the
halvings converge from 4 to 1 ps and not below. We state the residual error of the bench as
0.05 dB, about four times the largest move among the runs at 4, 2 and 1 ps with converged tolerances.
The three codes move together, so the ranking of codes (0.37 dB between codes 13 and 14) holds.
Times above 700 s were taken while other runs shared the machine.

The 4 ps, reltol 1e-5 setting is therefore used for every two-tone run, the ranking of codes
included. A transient of 340 ns at tt takes about 140 s on one thread, and the bench at tt
without mismatch samples (search, best code, fixed code and bypass) about 9 minutes.

All figures in this note come from study runs of the bench's own transient on the extracted core
at commit a056c28, outside CI. The rows' figures are in the README.
