Layout of the drawn core
========================

The drawn core ``wralin_core`` holds the MGTR stage, its DC blocks, the gate bias resistors, the
cascode bypass, the input load and the output damping network. It is drawn by one klayout.db
script, ``layout/wralin_core.py``, from the layers of sky130A, because the kit's KLayout PCell
library cannot load here. ``make layout`` writes ``build/gds/wralin_core.gds`` and
``doc/layout.png`` and prints the strap lengths. ``make extracted`` runs the Magic extraction
through signoff and merges the fingers back into nf devices.

.. image:: layout.png

Floorplan
---------

The stage sits in the middle column. From the bottom up we placed the damping capacitor and its
four resistor legs, the RFOUT bar, eight cascode rows, six rows of main and auxiliary fingers,
the VSS bar, the input load with the RFIN stack, and the 2 x 2 cascode bypass bank. The main DC
block is placed to the left of the stage and the auxiliary block to the right, each as two
columns of four units.

- Every row is one diffusion strip of 1.2 um fingers at a 0.48 um gate pitch, the pitch of the
  kit's own nfet generator. Fingers come in pairs around a shared drain, and each pair is
  contacted through a poly bar on one side of the row.
- Metal 2 carries two buses over each row. Nineteen metal 3 straps, 1 um wide at a 2.4 um pitch,
  cross all rows. Odd straps carry node x through both blocks, so the cascode sources and the
  main and auxiliary drains meet on the same straps. Even straps carry VSS over the main rows
  and RFOUT over the cascode rows.
- Tap strips run under every row and join two tap rails, which form the one substrate ground.
  Every body, tap and resistor body returns to vss. The bypass port touches only MIM bottom
  plates.
- RFIN crosses the stage on metal 5, above the VSS bar, so it does not couple to RFOUT.
- Two metal 4 straps beside the stage take VSS from the top bar to the bottom plate of the
  damping capacitor.

Matching
--------

Each of the six main rows holds 20 main pairs and 26 auxiliary pairs in the mirrored order
``AAMAMAMAAMAMAMAAMAMAMAMMAMAMAMAAMAMAMAAMAMAMAA``, with a dummy gate tied to vss at each end,
so both devices share one centroid in x and y. Main pairs are contacted on the upper gate bus
and auxiliary pairs on the lower one. Odd rows swap their VSS and x buses, so that each gate bus
runs beside both nets alike.

The two DC blocks are drawn and routed alike and mirrored about the stage. Their top plates are
on the gates and their bottom plates on RFIN, so the bottom plates' substrate capacitance loads
the input and not the gate divisions. Because the gate wiring is the same for both gates, it
loads the smaller main block the more. A poly plate of about 11 fF on the auxiliary gate,
beside its bias resistor, restores the ratio of the two blocks.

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
     - 4 x 33.8 um, 9.22 pF
     - 8 x 23.97 um, 9.31 pF
     - units within the kit's 30 um MIM side, and 0.95% up to balance the divisions at ss_cold
   * - Auxiliary DC block
     - 4 x 36.93 um, 11.0 pF
     - 8 x 25.945 um, 10.9 pF
     - as above, 0.95% down
   * - DC block plates
     - top plate on RFIN
     - top plate on the gate
     - the bottom plate's substrate capacitance moves off the gates
   * - Damping legs
     - l = 0.5 um, 25.3 ohm
     - l = 0.51 um, 25.4 ohm
     - Magic reads a res_high_po body as 0.16 um short of its marker and rejects one under 0.35 um

Transistor sizes, finger counts and all other values are unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - rfin
     - metal 5
     - bus over the VSS bar
   * - rfout
     - metal 3
     - bar under the cascode rows
   * - nbm, nba, nbc
     - metal 1
     - far heads of the bias resistors
   * - bypass
     - metal 3
     - lower edge of the bypass bottom plate
   * - vss
     - metal 3
     - upper edge of the VSS bar

Straps
------

The script prints two drawn lengths for the strap estimates one level up in
``cells/wralin.spice`` (1 nH/mm). Both are Manhattan lengths on the drawn geometry. The bypass
loop runs from the centre of the bypass units to the bypass pin, across to the vss pin and down
to the centre of the main and auxiliary sources. The source return runs from that centre to the
vss pin.

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn length (um)
     - Estimate at 1 nH/mm (pH)
   * - bypass loop
     - 47.1
     - 47
   * - source return
     - 15.1
     - 15

Results
-------

All figures are from ``make layout extracted`` and ``signoff run signoff/wralin_core.toml -j 1``
of this layout, whose report is ``build/signoff/wralin_core/report.json``. The divisions come
from ``benches/core_division.sp``, which biases nbm at 0.93 V, nba at 0.63 V and nbc at 1.3 V,
feeds the drain through a 100 nH choke and drives RFIN from 50 ohm through a 1 nH coil.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - KLayout and Magic DRC
     - no violation
   * - LVS
     - 35 devices and 7 ports match
   * - Core area
     - 24630 um2 (167.80 x 146.78 um), of which 12660 um2 is MIM
   * - Wiring capacitance
     - 2386 fF
   * - Planted fault (main block with a row missing)
     - caught by LVS

.. list-table:: Division mismatch abs(k_main/k_aux - 1) at 900 MHz (%)
   :header-rows: 1

   * - Corner
     - Extracted, merged
     - Schematic
   * - tt
     - 0.159
     - 0.191
   * - ss_cold
     - 0.393
     - 0.433
   * - ff_hot
     - 0.0003
     - 0.026

At tt the extracted divisions are 0.945 (main) and 0.947 (auxiliary), so each block stands at
17.3 and 17.8 times its whole gate load. The schematic gives 22.1 and 23.1. The difference is
the gate wiring, about 120 fF on each gate.

The extraction has 1,284 fingers, which ``scripts/merge_fingers.py`` merges into four nf devices
(the three of the schematic and the twelve dummies) and keeps every capacitor and resistor.
ngspice with ``ngbehavior=hsa`` reads the merged main device at 12.86 mA (VGS 0.93 V, VDS
0.9 V, tt), equal to the schematic device and to 240 single fingers. Without ``hsa`` the same
line gives 15.99 mA.
