Layout of the drawn core
========================

The drawn core ``wralin_core`` holds the MGTR stage, its DC blocks, the gate bias resistors, the
cascode bypass, the input series resistor and load, and the output damping network. It is drawn
by one klayout.db script, ``layout/wralin_core.py``, from the layers of sky130A, because the kit's
KLayout PCell library cannot load here. Its drawing primitives (boxes, cut arrays, stacked vias,
the stage's transistor row, the resistor leg and the MIM units) are in ``layout/primitives.py``,
which the bias, trim and gate switch scripts share. Moving them there left the core's GDS the same:
a KLayout XOR of every layer and every label against the GDS of commit a8784fc was empty. ``make layout`` writes ``build/gds/wralin_core.gds`` and
``doc/layout.png`` and prints the strap lengths and resistances. ``make extracted`` runs the Magic
extraction through signoff and merges the fingers back into nf devices.

.. image:: layout.png

Floorplan
---------

The stage sits in the middle column. From the bottom up we placed the damping capacitor and its
four resistor legs, the RFOUT bar, eight cascode rows, six rows of main and auxiliary fingers,
the VSS bar, the input load, and the twelve legs of the input series resistor under the RFIN bar.
Two bypass cells sit beside the cascode rows on each side. The main DC block is placed to the
left of them and the auxiliary block to the right, each as three columns of four units.

- Every row is one diffusion strip of 1.2 um fingers at a 0.48 um gate pitch, the pitch of the
  kit's own nfet generator. Fingers come in pairs around a shared drain, and each pair is
  contacted through a poly bar on one side of the row.
- Metal 2 carries two buses over each row. Nineteen metal 3 straps, 1 um wide at a 2.4 um pitch,
  cross all rows. Odd straps carry node x through both blocks, so the cascode sources and the
  main and auxiliary drains meet on the same straps. Even straps carry VSS over the main rows
  and RFOUT over the cascode rows.
- A metal 4 plate covers the main rows and the VSS bar and takes every VSS strap on via3 along
  its whole length.
- Tap strips run under every row and join two tap rails, which form the one substrate ground.
  Every body, tap and resistor body returns to vss. The bypass net holds only MIM bottom plates
  and upper metal, and touches no substrate.
- The inner RFIN bus, which carries the input load and the DC blocks' bottom plates, crosses the
  stage on metal 5 above the VSS bar, so it does not couple to RFOUT.
- Two metal 5 straps beside the stage take VSS from the VSS bar to the bottom plate of the
  damping capacitor, over the bypass risers.

Cascode bypass
--------------

Each bypass cell is 16.7 by 29 um, 3.94 pF in all. The top plates of each pair reach over the
cascode gate tie on their side. Each tie is 1.2 um wide and stacked through via2 and via3 up to
metal 4 over its whole length, so the tie itself is the riser and no strap runs from the gate
buses to the plates. The cascode gate resistor comes up from below the left cells on metal 2.

The bottom plates turn in above the ties, through 40 via3, onto a metal 4 plane that covers the
cascode rows from tie to tie. The plane joins the two sides and stops 0.4 um short of the VSS
plate over the main rows. That seam is where the bypass port meets vss, and the level above
closes it, because the capacitance-only extraction carries neither the loop's inductance nor
its resistance. The plane runs directly over the cascode gate buses, so the return current flows
above the gate current. It adds 49 fF from bypass to RFOUT and 41 fF from bypass to node x to
the extraction.

Matching
--------

Each of the six main rows holds 20 main pairs and 26 auxiliary pairs in the mirrored order
``AAMAMAMAAMAMAMAAMAMAMAMMAMAMAMAAMAMAMAAMAMAMAA``, with a dummy gate tied to vss at each end,
so both devices share one centroid in x and y. Main pairs are contacted on the upper gate bus
and auxiliary pairs on the lower one. Odd rows swap their VSS and x buses, so that each gate bus
runs beside both nets alike.

The two DC blocks are drawn and routed alike and mirrored about the stage. Their top plates are
on the gates and their bottom plates on the inner RFIN bus, so the bottom plates' substrate
capacitance loads the input and not the gate divisions. We sized them from the extracted gate
loads. The auxiliary gate bias moves by about 0.22 V over the code range, and its gate
capacitance follows it. The larger a block is against its load, the less this moves the
division. Each block stands at 24.6 to 34.5 times its gate's whole load over the codes and
corners, and the auxiliary block is 12.4 % larger than the main one.

Source strips
-------------

A 1.2 um finger holds three licons, and the strips keep three licons and three mcons. The VSS
bus of every main row takes two via1 on each source strip. It is the low bus on even rows and
the high bus on odd rows, and it grows past the diffusion to 1.17 um while the x bus of that row
moves aside, so it also takes six via2 under each VSS strap instead of two. The x buses and the
cascode rows keep one via1 a strip.

The licons set the strip resistance. Three licons at 185 ohm each give 62 ohm of the 67 ohm.

Changes to the schematic
------------------------

The layout needed these changes to ``cells/wralin_gaterc.spice`` and ``cells/wralin_mgtr.spice``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - Main DC block
     - 8 x 23.97 um, 9.31 pF
     - 12 x 26.31 um, 16.9 pF
     - at least 20 times the gate load at every corner, and the code spread of the division
       within 0.3 % at every corner
   * - Auxiliary DC block
     - 8 x 25.945 um, 10.9 pF
     - 12 x 27.9 um, 18.9 pF
     - as above
   * - Cascode bypass
     - 4 x 22 x 22 um above the stage
     - 4 x 16.7 x 29 um beside the cascode rows
     - shorter loop, no riser straps
   * - Input series resistor
     - none
     - 12 legs w = 5.73 um, l = 0.51 um in parallel (8.5 ohm), rfin to rfin_inner
     - Rollett K above 1 at 10 GHz with the package. A 0.51 um leg is 102 ohm, mostly its
       heads, so three legs would give 34 ohm
   * - Input load, DC block bottom plates
     - on rfin
     - on rfin_inner
     - behind the series resistor
   * - Ports of ``wralin_gaterc``
     - rfin gm ga gc nbm nba nbc bypass vss
     - rfin rfin_inner gm ga gc nbm nba nbc bypass vss
     - the division bench probes the input node by one name in the schematic and the extraction
   * - Gate bias resistors
     - w = 0.69 um, l = 16 um, 8 kohm
     - w = 0.69 um, l = 8 um, 4 kohm
     - the larger blocks left Iq 1.93 us to settle at ss_cold with 8 kohm, and 1.46 us with 4 kohm
   * - Damping legs
     - l = 0.5 um, 25.3 ohm
     - l = 0.51 um, 25.4 ohm
     - Magic reads a res_high_po body as 0.16 um short of its marker and rejects one under 0.35 um

The poly plate of about 11 fF that trimmed the auxiliary gate in the previous layout is gone.
Transistor sizes, finger counts and the other values are unchanged. The ports of ``wralin_core``
are unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - rfin
     - metal 3
     - bar over the top heads of the series resistor
   * - rfout
     - metal 3
     - bar under the cascode rows
   * - nbm, nba, nbc
     - metal 1
     - far heads of the bias resistors
   * - bypass
     - metal 4
     - upper edge of the bypass plane, at the seam
   * - vss
     - metal 4 and metal 3
     - lower edge of the VSS plate at the seam, and upper edge of the VSS bar

Straps
------

The script prints the figures below for the lumped elements one level up in
``cells/wralin.spice`` (1 nH/mm of drawn length). Lengths are Manhattan lengths on the drawn
geometry, and resistances come from the drawn widths, lengths and cut counts at the kit's values
from the extract section of ``sky130A.tech`` (licon 185 ohm, mcon 9.3 ohm, via1 4.5 ohm, via2
and via3 3.41 ohm a cut, metal 1 and 2 0.125 ohm/sq, metal 3 and 4 0.047 ohm/sq).

- The bypass loop of one side runs from the centroid of the cascode fingers on that side along
  the gate buses to the tie, through the plates from the riser to the turn, and across the seam
  to the centroid of the main and auxiliary sources on that side. Within a cell the top and
  bottom plate currents run opposite, so we count the path through the plates from the riser to
  the turn. Counted round the plate centres instead, one side would be 91 um.
- The two sides are alike and in parallel, and ``bypass_loop_um`` and ``bypass_loop_ohm`` are
  half of one side. The coupling between the two sides is neglected.
- The bypass resistance counts the metal 1 gate buses, their via1 onto the ties, the riser via2
  and via3, the top plate to the cells, the turn and its via3, the plane, the VSS plate and its
  via3 onto the straps. The seam is left to the level above, and the plates themselves are in
  the kit's MIM model.
- ``source_strip_ohm`` is one source strip: the three licon and mcon pairs in parallel with their
  metal 1 to the via1, the two via1, and the metal 2 bus to the nearest VSS strap.
- ``source_ohm`` is the common source resistance of the main and auxiliary devices: their 282
  source strips in parallel, the via2 under the VSS straps, the via3 into the VSS plate, and the
  plate and the via3 over the VSS bar up to the vss port. The two figures share only the via3
  between the straps and the VSS plate, which is 4 mohm.
- ``replica_source_ohm`` is the source resistance of a two-finger replica drawn with these strips:
  two source strips in parallel on one met2 bus, then the 6 via2 of one VSS strap crossing and as
  many via3. The bias is not drawn yet, so the analog top carries this figure for both replicas.
- The source return runs from the centroid of the sources to the vss port on the VSS bar.

.. list-table::
   :header-rows: 1

   * - Figure (``make layout``)
     - Value
   * - ``bypass_loop_um``
     - 28.2 um (56.5 um a side)
   * - ``bypass_loop_ohm``
     - 0.23 ohm (0.45 ohm a side)
   * - ``source_strip_ohm``
     - 67.2 ohm
   * - ``source_ohm``
     - 0.264 ohm
   * - ``replica_source_ohm``
     - 34.7 ohm
   * - ``source_return_um``
     - 15.1 um

Results
-------

The checks are from ``make layout extracted`` and ``signoff run signoff/wralin_core.toml -j 2``
of this layout, whose report is ``build/signoff/wralin_core/report.json``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - KLayout and Magic DRC
     - no violation
   * - LVS
     - 55 devices and 7 ports match
   * - Core area
     - 42347 um2 (294.32 x 143.88 um), of which 20324 um2 is MIM
   * - Wiring capacitance
     - 3435 fF
   * - Planted fault (main block with a row missing)
     - caught by LVS

The division row comes from ``benches/core_division.sp``. It instantiates the analog top
``wralin`` from ``cells/wralin.spice`` on its board, with the IBIAS source of
``benches/board.spice`` and the enable and trim pins held through 1 kohm. It steps the 32 codes
with alterparam and reset and reads both gate divisions of RFIN at 900 MHz at each code, at the
gate biases that the macro itself gives. It prints the worst error as ``division_error_pct``, its
code as ``division_worst_code``, and the least ratio of each block to its whole gate load as
``least_ratio_main`` and ``least_ratio_aux``, taken as k/(1 - k) from the division k of the
input node. In signoff's run the core is the merged extraction,
and ``wralin_gatesw``, ``wralin_bias`` and ``wralin_trim``, which the configuration does not list,
stay as the schematics that ``cells/wralin.spice`` includes.

.. list-table:: Division mismatch abs(k_main/k_aux - 1) at 900 MHz, worst of the 32 codes (%)
   :header-rows: 1

   * - Corner
     - Extracted, merged
     - Schematic
     - Least block to load ratio, main and auxiliary, extracted
   * - tt
     - 0.212 (code 0)
     - 0.224 (code 0)
     - 30.8, 28.9
   * - ss_cold
     - 0.282 (code 31)
     - 0.304 (code 31)
     - 35.0, 32.8
   * - ff_hot
     - 0.273 (code 0)
     - 0.292 (code 0)
     - 27.0, 25.1

The extracted figures come from ``signoff run signoff/wralin_core.toml`` in the CI run with the
4 kohm gate resistors. The schematic figures come from ``signoff sim signoff/wralin_core.toml
division --corner tt,ss_cold,ff_hot --schematic``, run with the earlier 8 kohm resistors. At every corner the main division is the larger at code 0
and the smaller at code 31. The previous layout, with its trim plate, gave 0.401 % at tt (code 31)
on this bench. With the bias schematic as it now stands (the mirror resized for its drawn fingers, and the
blocks' supply through 33 ohm) the CI run at commit 56ca2b3 gives 0.216, 0.274 and 0.276 % at tt,
ss_cold and ff_hot.

The extraction has 1,284 fingers, which ``scripts/merge_fingers.py`` merges into four nf devices
(the three of the schematic and the twelve dummies) and keeps every capacitor and resistor.
ngspice with ``ngbehavior=hsa`` reads the merged main device at 12.86 mA (VGS 0.93 V, VDS
0.9 V, tt), equal to the schematic device and to 240 single fingers. Without ``hsa`` the same
line gives 15.99 mA.
