gm'' analysis of the unit finger
================================

The MGTR stage is built from one unit finger of nfet_01v8, 1.2 um by 0.15 um, swept at the
main drain voltage x that the extracted twotone runs print at each corner (0.639 V at tt,
0.541 V at ss_cold and 0.636 V at ff_hot). ``make gm3`` runs ``benches/gm3.sp`` at each locked corner and
``scripts/gm3.py`` reads the sweep. The figures below are schematic figures from that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - x1 (V)
     - x2 (V)
     - abs(x1 - x2) (V)
     - Bias at 50 uA (V)
     - a1 (mS)
     - a2 (mA/V2)
     - a3 (mA/V3)
     - Plain IMD3 at 45 mV (dBc)
   * - tt
     - 0.722
     - 0.929
     - 0.207
     - 0.937
     - 0.358
     - 0.542
     - -0.954
     - -47.8
   * - ss_cold
     - 0.813
     - 0.976
     - 0.163
     - 1.007
     - 0.385
     - 0.583
     - -1.204
     - -46.3
   * - ff_hot
     - 0.683
     - 0.903
     - 0.220
     - 0.884
     - 0.360
     - 0.591
     - -1.044
     - -47.0

x1 is the positive gm'' peak and x2 the negative one. The fit is a fifth-order least-squares fit
over plus and minus 90 mV around the bias point, the two-tone envelope of 45 mV a tone, and
reports a1 to a3.

What we take from it:

- At 50 uA a finger the main device sits within 10 mV of x2 at every corner. The replica carries
  twice IBIAS in two fingers, so the 240-finger main device sits at its negative gm'' peak.
- The auxiliary device's positive peak is 1.48 times the main device's negative one at tt for
  one finger. In the stage the shared cascode node takes much of that margin, and with as many
  auxiliary fingers as main fingers the whole stage never reached the a3 null at ff_hot. The
  auxiliary device has 312 fingers, 1.3 times the main count.
- We trim on the side above the peak spacing, where a3 moves slowly with dVGS. The ladder spans
  0.17 to 0.39 V at tt in 7.1 mV steps. The trim search of the two-tone bench, which sweeps the
  whole stage rather than one finger, puts the a3 null near code 17 at tt and ff_hot and near
  code 10 at ss_cold, where the high resistors give more dVGS a code.

``doc/gm3.png`` is written by ``scripts/gm3.py`` (``make gm3``) and shows gm'' at the three
corners.
