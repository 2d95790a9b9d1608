Layout of the bias block
========================

The bias block ``wralin_bias`` is drawn by ``layout/wralin_bias.py`` with klayout.db, from the
shared primitives in ``layout/primitives.py``. ``make build/gds/wralin_bias.gds`` writes the GDS
and ``doc/layout_bias.png``, and prints the block's area and the source resistance of each
replica. ``make build/extracted/wralin_bias_merged.spice`` extracts it through signoff and merges
the fingers back into nf devices. The block is 145.30 by 41.45 um (6,022 um2).

.. image:: layout_bias.png

Floorplan
---------

Every pfet sits in an upper tier under one n-well, and every nfet in a lower tier. Between them
runs a channel of 28 metal 2 tracks at a 0.7 um pitch, one for each net that leaves a group.
Each group joins the strips of one net with a metal 2 bus on its far side, and every bus and
gate line rises to its track on metal 3. Upper-tier risers sit on even multiples of 0.7 um and
lower-tier risers on odd ones, so the two tiers' risers never meet. The script refuses to write
a layout in which two metal 3 shapes of different nets come closer than 0.3 um.

- Upper tier, from the left: the pfet mirror row (gate vbpc), the cascode row (gate vcp), the two
  boost switches, and the enable and boost-gate pfets.
- Lower tier, from the left: the nfet mirror row (gate nref), the mirror's input cascode, the
  source switches, the power-down pulls, the two cascode-gate diodes, the logic nfets, the
  replica and the charge-path replica.
- The five res_high_po legs (four of 35 um for the cascode-gate stacks, 8 um for the input
  resistor) stand at the right end beside both tiers and cross the channel's tracks on poly.
- Every group ends in its own tap strip on its far side, an n-tap to vdd in the upper tier and a
  p-tap to vss in the lower. Every nfet body and p-tap is on vss, the one substrate ground, and
  the n-well is on vdd.
- The gate bars of every group face the channel, and the strips of narrow devices are lengthened
  on the far side to take their buses.

Matching
--------

Each mirror unit is interleaved with its reference in a shared row, with a dummy at each end tied
to the row's supply. The units are separate diffusions on one gate line, because their sources
or drains differ.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers
     - Order (one island each)
   * - pfet mirror, l = 1 um
     - 8 um
     - pvbm pboost pvbm pvbc pboost pvbm pvbcr pref pvbc pvbm pboost pvbc pvbm pboost pvbm
   * - pfet cascodes, l = 0.5 um
     - 8 um (xpcp 2 um, l = 1 um)
     - pvbmc pboostc pvbmc pboostc pvbmc prefc pcp pvbmc pboostc pvbmc pboostc pvbmc
   * - nfet mirror, l = 2 um
     - 2.5 um (ntrim 2.56 um, npref 2.61 um)
     - ntrim nref npref ncp nref ntrim

Every island holds two fingers around its drain, except pvbc, pvbcr, pcp and ncp, which hold
one. The reference and the units that set the replica's current (pref, pvbm and pboost; nref and
ntrim) share the middle of their row, and every other island lies within one island of it. The
source switches of the nfet mirror share one diffusion of eleven 1 um fingers on BIAS_EN, one
for each 2.5 um finger of the mirror device that the switch opens.

The replica (xrepmain, xrepcas) and the charge path's replica (xboostmain, xboostcas) are drawn
with ``Canvas.row``, the stage's own finger of 1.2 by 0.15 um at a 0.48 um pitch with three
licons a strip and a dummy gate at each end. The two main fingers sit 3 um below the six cascode
fingers, and a metal 3 jumper beside both rows joins the main drains to the cascode sources.

Replica sources
---------------

The replica's source strips are the stage's main-row strips: the sources sit on a low bus that
takes two via1 a strip, and the bus rises over the middle of the row through a 1.0 by 1.17 um
stack to a metal 4 pad, which is the port (reps, and boosts for the charge path). The level above
ties that pad to M1's source bar. The script works the resistance out as the core's script does,
from the drawn cut counts and widths at the kit's values: each strip's three licon and mcon pairs
in parallel with their metal 1 to the nearest via1, the two via1, the metal 2 to the stack's
middle, then both strips in parallel, the stack's 6 via2 and its 4 via3.

.. list-table::
   :header-rows: 1

   * - Figure (``make build/gds/wralin_bias.gds``)
     - Value
     - Lumped element one level up
   * - ``replica_source_ohm``
     - 35.0 ohm
     - rrepstrips, reps to the stage's source node
   * - ``boost_source_ohm``
     - 35.0 ohm
     - rbooststrips, boosts to the stage's source node

The core's estimate for the same strips was 34.7 ohm, with 6 via3 where this stack has 4.

Changes to the schematic
------------------------

The estimated wire loads (30 fF on VBM and VBC, 10 fF on VBCR) are gone, since the extraction
carries the wiring. Finger counts follow the drawing, and every MOSFET takes the junction areas
and perimeters that Magic reads from it.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - xnref, xncp
     - one finger each
     - four and one fingers of 2.5 um
     - interleaved mirror row, all in the kit's 2 to 3 um bin
   * - xntrim
     - 10.3 um, one finger
     - 10.24 um, four fingers of 2.56 um
     - the row met with 0.4 % to spare, and ITRIM under the whole ladder within 0.5 % of the
       single finger's (Failures, ITRIM high once the mirror was drawn in fingers)
   * - xnpref
     - 5.4 um, one finger
     - 5.22 um, two fingers of 2.61 um
     - the replica keeps its current at tt (Failures, Replica current high once the mirror was
       drawn in fingers)
   * - xcpref
     - one finger
     - four fingers of 2.5 um
     - same bin as the mirror
   * - source switches
     - one finger each
     - 1 um fingers, four, two, one and four
     - one shared diffusion, drops matched finger by finger
   * - pfet units and cascodes
     - 16 um fingers (xpvbc 12 um, xpvbcr 8 um)
     - 8 um fingers, two for xpref and xprefc, twelve for xpvbm and xpvbmc, one for xpvbcr,
       three for xpvbc, eight for xpboost and xpboostc
     - interleaved rows, with islands of one finger for the odd counts
   * - xsboostrep
     - one finger
     - three fingers of 8 um
     - the cascode row's height

Total widths and lengths of every other device, the resistor lengths and the port order are
unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ibias, vbm, vbc, itrim, bias_en, cas_en, vdd, vss
     - metal 2
     - left end of each net's channel track
   * - reps, boosts
     - metal 4
     - pad over the middle of each replica's main row

What the extraction changed
---------------------------

The row ``itrim_match`` is an operating point, and the capacitance-only extraction adds no
resistance, so the extracted block gives the schematic's figures to the printed digits.

.. list-table:: ``itrim_match``, ITRIM against IBIAS with the ladder at mid-code (5.69 kohm)
   :header-rows: 1

   * - Corner
     - Schematic (%)
     - Extracted (%)
     - ITRIM (uA)
     - Replica current (uA)
     - VBM, VBC (V)
   * - tt
     - 1.353
     - 1.353
     - 50.68
     - 102.04
     - 0.948, 1.518
   * - ss_cold
     - 1.582
     - 1.582
     - 50.79
     - 100.02
     - 1.007, 1.489
   * - ff_hot
     - 1.169
     - 1.169
     - 50.58
     - 104.58
     - 0.907, 1.436

The extracted column comes from ``signoff run signoff/wralin_bias.toml`` (SIGNOFF PASS) and the
schematic column from ``signoff sim signoff/wralin_bias.toml bias_itrim --schematic`` at each
corner. The other figures are printed by the same bench and agree between the two.

The extraction adds 672 fF of wiring in all. On the nets that carried estimates it puts 66 fF on
VBM, 36 fF on VBC and 43 fF on VBCR, against 30, 30 and 10 fF before. VBM takes the channel's
longest track and the risers of both replicas and both boost switches.

With the bench's ladder set to the whole 7.83 kohm, the block draws 291.3 uA from VDD at tt with
IBIAS included, against 290.5 uA for the schematic as it stood, under the 0.3 mA budget (the
bench run once with ``-i(vdd)`` printed, outside the configuration).

The drawn rows move the pfet unit at the corners, so VBC sits 8, 1 and 19 mV lower than with the
schematic as it stood at tt, ss_cold and ff_hot (1.5263, 1.4905 and 1.4550 V before).

The macro with the bias extracted
---------------------------------

We ran the macro's wake and two-tone benches at tt with the bias's layout and merged extraction
listed for its cell, beside the core's, and the gate switches and trim still as schematics
(``signoff sim signoff/wralin.toml wake --corner tt --samples 0 -j 1``, the same with
``--at vdd=1.62`` and ``--at vdd=1.98``, and the same for twotone). The left column is the CI run
that the project's README reports, with the schematic bias, and for the supply sweep the runs
in the section Figures of Bias side of the macro.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic bias
     - Extracted bias
   * - Iq, codes 0 and 31 (mA)
     - 15.38, 12.83
     - 15.40, 12.83
   * - Iq at 1.62 and 1.98 V, code 0 (mA)
     - 15.01, 15.69 (-2.4, +2.1 %)
     - 15.09, 15.66 (-2.0, +1.7 %)
   * - Iq at 1.62 and 1.98 V, code 31 (mA)
     - 12.52, 13.10 (-2.4, +2.1 %)
     - 12.56, 13.05 (-2.1, +1.7 %)
   * - Iq within 2 % after EN, codes 0 and 31 (us)
     - 1.196, 1.174
     - 1.206, 1.184
   * - Power-down current, codes 0 and 31 (uA)
     - 1.47, 1.47
     - 1.470, 1.471
   * - Best code, a3 nulls (codes)
     - 17; 1.51 and 17.01
     - 17; 1.65 and 17.20
   * - IMD3 at the best code (dBc)
     - -67.34
     - -67.66
   * - Power gain (dB)
     - 12.75
     - 12.76
   * - IMD3 at fixed code 12 (dBc)
     - -73.50
     - -73.49
   * - IMD3 improvement over bypass (dB)
     - 15.99
     - 16.34
   * - Main drain x with two tones (V)
     - 0.637
     - 0.629

Iq moved by 0.13 % at code 0 and not at code 31, the a3 nulls moved up by 0.14 and 0.19 codes,
and the best code stayed at 17. Iq settled 10 ns later at both codes. The figures at ss_cold and
ff_hot were not run with the bias extracted.

Not run
-------

- The block's row ran without mismatch samples.
- The macro's benches ran at tt only with the bias extracted, and only wake and twotone.
- The replica's strips were not extracted with resistance in this layout. The figure above is
  the script's arithmetic, as in the core.
