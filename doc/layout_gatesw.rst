Layout of the gate bias switches
================================

The gate bias switches ``wralin_gatesw`` pass VBM, VBA and VBC to the far ends of the core's gate
resistors (NBM, NBA, NBC) and pull those ends to VSS when their enable is low. The block is drawn
by ``layout/wralin_gatesw.py`` with klayout.db from the shared drawing primitives. ``make
build/gds/wralin_gatesw.gds`` writes the GDS and ``doc/layout_gatesw.png`` and prints the area
and the contact resistance of each path.

.. image:: layout_gatesw.png

Floorplan
---------

The block is 27.40 by 18.40 um (504 um2). It holds three columns at a 9 um pitch, main, auxiliary
and cascode from the left, all in the same orientation. From the bottom up each column holds:

- the p-tap rail (vss), which runs under all three columns and is the block's one substrate tie,
- the nfet row, gates on top: the enable inverter's nfet, the series nfet_01v8_lvt in four 6 um
  fingers and the pull-down,
- a 3 um channel for the enable wiring,
- the pfet row in one n-well, gates below: the inverter's pfet and the series pfet_01v8_lvt in
  6 um fingers (eight on the main and auxiliary paths, four on the cascode path),
- the n-tap rail (vdd), which ties the n-well.

Each enable inverter sits at the left of its own path. The enable (en) joins the inverter's
gates and the series nfet's gate bar on metal 1 and rises on metal 3 to the bottom edge. Its
complement (enb) runs on metal 2 from the inverter's drains across the channel to the pull-down's
gate and the series pfet's gate bar. Metal 2 buses cross each switch, one for the vb strips and
one for the nb strips. A metal 3 strap takes each bias input from the bottom edge to the vb buses
of both devices, and a second strap takes the nb buses and the pull-down's drain to the top edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - vbm, vba, vbc
     - metal 3
     - bottom edge, the vb strap of each column
   * - bias_en, aux_en, cas_en
     - metal 3
     - bottom edge, left of each vb strap
   * - nbm, nba, nbc
     - metal 3
     - top edge, the nb strap of each column
   * - vdd
     - metal 1
     - n-tap rail, top
   * - vss
     - metal 1
     - p-tap rail, bottom

Matching
--------

The main and auxiliary columns are the same drawing with the same devices, so their wiring is
the same to within 0.01 fF in the extraction. The cascode path has no series nfet and a pfet of
four fingers, but its column keeps the nfet row's buses, the enable run and the straps in the
same places. The extracted wiring capacitance is listed below. It holds every capacitor of the
merged netlist that touches the net.

.. list-table::
   :header-rows: 1

   * - Net
     - Main (fF)
     - Auxiliary (fF)
     - Cascode (fF)
   * - nb
     - 15.26
     - 15.26
     - 6.62
   * - vb
     - 17.66
     - 17.63
     - 8.04
   * - en
     - 3.92
     - 3.89
     - 2.56
   * - enb
     - 7.52
     - 7.51
     - 4.89

The whole block carries 95.9 fF of wiring, most of it between each switch's own vb and nb
buses (11.3 fF on the main and auxiliary paths). The schematic had carried 10 fF from each nb
node to vss as an estimate, and the extraction gives 0.35 to 0.72 fF there.

The extraction carries capacitance only. From the drawn cut counts at the kit's contact and via
resistances, the script gives 11.5 ohm of contacts for the main and auxiliary paths and 20.1 ohm
for the cascode path, plus 1.5 ohm for each metal 3 vb strap. These are not carried one level
up, because they are under 3 % of the row's limit and under 0.6 % of the 4 kohm gate resistors.

Changes to the schematic
------------------------

The estimated wire loads are gone from ``cells/wralin_gatesw.spice``. The series switches are
drawn in 6 um fingers, and the schematic gives each of them its finger count and the drawn
junction areas and perimeters. The first runs of the block's own row on the schematic failed
on the cascode path at tt and on the main and auxiliary paths at ss_cold, so all five series
devices were resized (failure note "Gate bias switch on resistance").

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - Main series nfet and pfet
     - 12 um and 24 um
     - 24 um (4 fingers) and 48 um (8 fingers)
     - 1.09 kohm at ss_cold with VBM at 0.85 V
   * - Auxiliary series nfet and pfet
     - 12 um and 36 um
     - 24 um (4 fingers) and 48 um (8 fingers)
     - 0.81 kohm at ss_cold with VBA at 0.85 V, and the main path's drawing
   * - Cascode series pfet
     - 4 um
     - 24 um (4 fingers)
     - 1.87 kohm at tt with VBC at 1.2 V
   * - Inverters and pull-downs
     - ad and as for 0.29 um regions
     - ad and as for the drawn 0.31 um regions
     - sizes unchanged

The port order is unchanged.

On resistance
-------------

The block's own row (``switch_on_resistance``, at most 800 ohm) is measured by
``benches/gatesw_ron.sp`` on the block alone. It holds the bias inputs with sources at their
levels (VBM at 0.85 V, VBA at 0.55 and 0.85 V, VBC at 1.2 and 1.4 V) with every enable high,
draws a test current of 0 to 1 uA from each nb port, and reads each path's resistance from the
slope of its drop. A path's figure is its worse level. The same deck reads the supply current
with every enable and every bias input low (power-down), and the current that the off
pull-downs draw from the bias inputs with the switches on.

The figures below come from ``signoff sim signoff/wralin_gatesw.toml gatesw_ron`` at each corner,
on the merged extraction and on the schematic (``--schematic``). The row's figure,
``ron_max_ohm``, is the largest of the three paths, and the extracted figures equal the
schematic ones to four digits, because the row is a DC measurement and the extraction adds
capacitance only. ``signoff run signoff/wralin_gatesw.toml`` gave the same 511.7 ohm at ss_cold
and SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Main path (ohm)
     - 79.3
     - 511.7
     - 50.9
   * - Auxiliary path, worse of 0.55 and 0.85 V (ohm)
     - 79.3
     - 511.7
     - 50.9
   * - Cascode path, worse of 1.2 and 1.4 V (ohm)
     - 301.1
     - 321.8
     - 290.1
   * - Power-down supply current (pA)
     - 16.4
     - 14.6
     - 50.6
   * - Pull-down leakage from the bias inputs (pA)
     - 2.3
     - 3.0
     - 79.3

The auxiliary path is worse at 0.85 V at every corner, and the cascode path at 1.2 V, where the
n-well stands furthest above its source. In power-down the block draws 50.6 pA at ff_hot, a
small part of the macro's 1 uA budget there. Both sides of every series switch are at VSS, so
what remains is the off nfets of the inverters and junction leakage.

In the macro
------------

With this block taken from its merged extraction in the macro's configuration, and the bias and
trim blocks still schematics, the macro's wake-up bench ran at the three corners and its
S-parameter bench at tt (``signoff sim signoff/wralin.toml wake`` and ``sparam`` with
``--samples 0``). The CI columns are the CI run of the macro with the earlier switch schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, switches extracted
     - tt, CI run
     - ss_cold, switches extracted
     - ss_cold, CI run
     - ff_hot, switches extracted
     - ff_hot, CI run
   * - Iq at codes 0 and 31 (mA)
     - 15.38, 12.83
     - 15.38, 12.83
     - 13.99, 12.49
     - not recorded
     - 16.73, 13.33
     - not recorded
   * - Iq within 2 % after EN, codes 0 and 31 (us)
     - 1.186, 1.162
     - 1.196, 1.174
     - 1.438, 1.330
     - 1.459, 1.346
     - 1.044, 1.056
     - 1.058, 1.071
   * - Power-down current, codes 0 and 31 (uA)
     - 1.467, 1.468
     - 1.47, 1.47
     - 1.237, 1.229
     - 1.24, 1.23
     - 2.473, 2.733
     - 2.47, 2.73
   * - Least Rollett K, 0.1 to 5 GHz
     - 1.878
     - 1.878
     - not run
     - 2.048
     - not run
     - 1.657

Iq settles 10 to 21 ns sooner at every corner. The lower on resistance of the new sizes is the
likely cause, but the resizing and the extraction were not run apart. The macro's other benches
were not run with the extracted block.
