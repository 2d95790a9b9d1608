Crossings of the specification's ranges
=======================================

The three signed-off corners pair slow transistors with cold and fast with hot. We also ran each
block's shortest benches once at four crossings that those corners do not cover. The crossings
are the corners of ``benches/crossings.toml``, which includes ``signoff/wralin.toml`` and adds:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
   * - ss_hot_low
     - ss
     - typical
     - 1.62
     - 85
   * - ff_hot_low
     - ff
     - typical
     - 1.62
     - 85
   * - ff_hot_passives_high
     - ff
     - high
     - 1.98
     - 85
   * - ss_cold_passives_low
     - ss
     - low
     - 1.62
     - -40

Every figure below comes from one ``make crossings`` run, which calls
``signoff sim benches/crossings.toml BENCH -j 1 --corner CROSSING --samples 0`` for sparam, wake
and twotone at each crossing (12 runs, 4 at a time, 8 min 29 s). The core is its merged
extraction and the other blocks are schematics, as in the signed-off runs. No mismatch sample
and no whole-circuit run was made at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_hot_passives_high
     - ss_cold_passives_low
   * - Power gain (dB)
     - at least 10
     - 11.77
     - 13.60
     - 14.22
     - 13.08
   * - IMD3 at the best code (dBc)
     - -40 or better
     - -64.59 (code 24)
     - -61.51 (code 11)
     - -62.52 (code 8)
     - -63.60 (code 20)
   * - IMD3 improvement over bypass (dB)
     - at least 10 (held at tt)
     - 13.15
     - 12.76
     - 14.09
     - 13.92
   * - a3 sign changes (code)
     - inside 4 to 27
     - 3.91 and 24.11
     - 10.90
     - 7.54
     - 1.40 and 19.97
   * - Active power (mW)
     - at most 45 (held at tt)
     - 20.65
     - 21.38
     - 27.46
     - 20.12
   * - Least Vds - Vdsat of the cascode (V)
     -
     - 0.654
     - 0.576
     - 0.693
     - 0.714
   * - Main drain x (V)
     -
     - 0.540
     - 0.581
     - 0.798
     - 0.484
   * - Least Rollett K, 0.1 to 5 GHz
     - above 1
     - 1.372
     - 1.371
     - 1.407
     - 1.222
   * - Iq settling, codes 0 and 31 (us)
     - at most 2
     - 1.039, 1.005
     - 1.023, 1.003
     - 1.207, 1.175
     - 0.931, 0.920
   * - Iq, codes 0 and 31 (mA)
     -
     - 15.59, 12.46
     - 14.54, 12.26
     - 14.69, 12.92
     - 14.74, 11.98
   * - Power-down current, codes 0 and 31 (uA)
     - at most 5 (held at ff_hot)
     - 1.31, 1.31
     - 1.76, 1.88
     - 2.42, 2.68
     - 1.23, 1.23

Every block works and every row is met at each crossing, so no crossing was added as a corner of
``signoff/wralin.toml``. What we take from the runs:

- The lowest gain, 11.77 dB, is at ss_hot_low, where slow hot devices have the least gm.
- The a3 null spans codes 7.5 to 24.1 over the crossings, against 9.7 to 17.3 over the three
  corners. An earlier ladder put it at code 27.08 at ss_hot_low, and the ladder was widened (see
  the failure note on the trim range). The second sign change at ss_hot_low and
  ss_cold_passives_low is the steep null below the auxiliary device's gm'' peak. The search chose
  the upper null at both.
- At 1.62 V the cascode-gate stacks' pfet feeds leave saturation, so x falls to 0.48 to 0.58 V.
  IMD3 still stays better than -61 dBc there.
