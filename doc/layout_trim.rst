Layout of the trim block
========================

The trim block ``wralin_trim`` holds the res_high_po ladder from VBM to ITRIM, the five-level tree
of low-threshold transmission gates that passes one of its 32 taps to VBA, and the decode that
drives the tree from T[4:0] and BIAS_EN. It is drawn by ``layout/wralin_trim.py`` with klayout.db
from the shared primitives. ``make build/gds/wralin_trim.gds`` writes the GDS and the picture below
and prints the area, and ``make build/extracted/wralin_trim_merged.spice`` extracts it through
signoff and merges the switch fingers back into nf devices.

.. image:: layout_trim.png

Floorplan
---------

The ladder is one row of 57 legs at a 7 um pitch across the top of the block. From the left it
holds a dummy leg, the 24 legs of the offset starting at VBM, the 31 step legs ending at ITRIM,
and a second dummy. Neighbouring legs are joined head to head on metal 1, alternately at the top
and at the bottom of the row, so every tap is a short metal 1 bridge between two heads.

The tree sits in two rows directly under the step legs, at the pitch of the legs:

- Row A holds the 32 first-level switches, each under its own tap. Each tap drops on metal 3
  straight down as the input line of its switch. The longest such line, from a junction at the
  top of the row of legs to the bus of the pfet, is 21 um (``longest_tap_line_um``).
- Row B holds the 30 switches of levels 1 to 4. A level-L switch sits halfway between its two
  inputs, and the four levels interleave without overlap, so the row is as dense as row A.
- Each switch is a 20 um nfet (4 fingers of 5 um) above a 60 um pfet (8 fingers of 7.5 um). Its
  input runs on a metal 3 line at its left and its output on one at its right, and both lines
  take the metal 2 buses of both devices.
- The level-1 nodes are joined on one metal 2 track between the rows. The level-2, 3 and 4
  nodes and VBA are joined on four metal 2 tracks under row B.

Each row has its n-tap and pfets at the bottom, its nfets and p-tap at the top, and between them a
channel of eleven metal 2 tracks. Rows A and B use the first two and the first eight tracks for
the selects of their levels, and the last three for the decode's local nets (T, its complement
and BIAS_EN's complement). The gates reach the tracks on vertical metal 1 links, and the decode's
drains on metal 3.

The decode sits at the left end of the rows, beside the first switches: bit 0 and the BIAS_EN
inverter in row A, and bits 1 to 4 in row B. Each bit is five columns of a pfet under an nfet with
a shared gate: the inverter, then the two NOR gates of (T bar, BIAS_EN bar) and (T, BIAS_EN bar)
that drive SEL and SEL bar. A metal 4 riser joins the BIAS_EN bar tracks of both rows.

VDD comes in on a metal 4 rail at the left of the rows and VSS on one at the right, each down to
the tap strips of both rows. Every p-tap, nfet body, resistor body and dummy leg is on VSS, the
one substrate ground, and both n-wells are on VDD.

Area
----

The block is 403.43 by 57.43 um, 23,169 um2. The width is the row of legs, 399 um. The tree and
the decode fill the part under the step legs. The part under the offset legs, about 128 by 47 um,
holds only the left end of row A's p-tap, which ties the left dummy.

Matching
--------

Every leg of the ladder is the same unit, w = 5.73 um and l = 1.27 um, drawn by the same
res_high_po primitive, so every step has the same heads and the same body. The offset was one
leg of w = 1.41 um and l = 13.85 um and is now 24 unit legs in series. A dummy leg at each end of
the row gives the first offset leg and the last step the same neighbours as the rest.

The old offset leg had 6.5 % of its resistance in its heads, and the step legs 41 %. Heads and
body differ in their temperature and process behaviour, so the offset did not move with the
steps. Measured on the schematic with ``benches/ladder_steps.sp`` (VBM at 0.95 V, 50 uA), before
and after the change:

.. list-table:: Ladder on the schematic (``signoff sim ... ladder_steps --schematic``)
   :header-rows: 1

   * - Corner
     - Offset, old (ohm)
     - Offset, units (ohm)
     - Mean step, old and units (ohm)
     - Offset in steps, old
     - Offset in steps, units
   * - tt
     - 3467.6
     - 3472.6
     - 144.69
     - 23.97
     - 24.00
   * - ss_cold
     - 3809.9
     - 3860.2
     - 160.84
     - 23.69
     - 24.00
   * - ff_hot
     - 3077.2
     - 3056.5
     - 127.36
     - 24.16
     - 24.00

At tt the offset moved by 0.14 % and the mean step not at all, so the code-to-dVGS law is kept.
Over the corners the old offset wandered by 0.47 of a step against the steps, and the unit
offset stays at 24.00 steps. Both ran as ``signoff sim signoff/wralin_trim.toml ladder_steps
--schematic`` at each corner, the old ladder on the schematic of commit 123cff5.

The metal 1 bridge between two heads is drawn alike at every junction, 1.57 um long across a 2 um
head, about 0.1 ohm. It moves every step alike by under 0.1 %, so the capacitance-only
extraction, which drops it, hides no step error.

The tap tree keeps the schematic's widths and lengths. Splitting the switches into fingers moved
the tap path at ss_cold (1.62 V, -40 C, VBM set for VBA = 0.85 V at code 0) from 2.29 to
2.36 kohm, worst at codes 0 and 1, which is inside the 3 kohm budget. The figure is the same on
the schematic and on the extraction, which carries no wire resistance. It comes from a deck
outside the project that steps the 32 codes and reads the AC resistance from the selected tap to
VBA at 1 Hz, so it is a design figure and no row.

Changes to the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - Ladder offset
     - one leg, w = 1.41 um, l = 13.85 um
     - 24 legs of w = 5.73 um, l = 1.27 um in series, xroffset0 to xroffset23
     - the offset tracks the steps
   * - Tap switches, nfet
     - w = 20 um, one finger
     - w = 20 um, nf = 4
     - fits the 7 um leg pitch
   * - Tap switches, pfet
     - w = 60 um, one finger
     - w = 60 um, nf = 8
     - as above
   * - Tap switches, junctions
     - one strip each side
     - ad, as, pd and ps of the drawn strips
     - drains between gates, sources at both ends
   * - VBA wire load
     - 20 fF estimate
     - removed
     - carried by the extraction

The ports, the decode and every other size are unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vbm
     - metal 1
     - bottom head of the first offset leg, top left
   * - itrim
     - metal 1
     - top head of the last step leg, top right
   * - vba
     - metal 2
     - bottom track under row B, middle of the tree
   * - t0 to t4
     - metal 2
     - the T track of each decode bit, at the bit's left edge
   * - bias_en
     - metal 2
     - the gate track of the BIAS_EN inverter in row A
   * - vdd, vss
     - metal 4
     - the rails at the left and right ends of the rows

Results
-------

The checks are from ``signoff run signoff/wralin_trim.toml -j 1`` at commit 90b4ec5, which ended
in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - KLayout and Magic DRC
     - no violation
   * - LVS
     - 231 devices and 11 ports match
   * - Wiring capacitance
     - 2727 fF, of which 46 fF on VBA
   * - Planted fault (step 15 drawn 0.2 um long)
     - caught by LVS, which compares the length of every leg

The row ``ladder_steps`` holds every step within 3 % of the mean, monotonic, at every corner.
``benches/ladder_steps.sp`` instantiates the block alone, holds VBM at 0.95 V (its level in the
macro at tt), sinks 50 uA at ITRIM, holds BIAS_EN at VDD and leaves VBA open. It steps the 32
codes by altering the T sources, and ``benches/ladder_steps.py`` reads the resistance of every
code and prints the figures.

.. list-table:: Ladder steps, extracted (signoff run) and schematic
   :header-rows: 1

   * - Corner
     - Worst step error, extracted (%)
     - Worst step error, schematic (%)
     - Mean step (ohm)
     - dVGS step (mV)
     - Offset (ohm)
     - Span (ohm)
   * - tt
     - 0.0008
     - 0.0027
     - 144.69
     - 7.235
     - 3472.6
     - 4485.5
   * - ss_cold
     - 0.0354
     - 0.0004
     - 160.84
     - 8.042
     - 3860.2
     - 4986.1
   * - ff_hot
     - 0.0010
     - 0.0014
     - 127.36
     - 6.368
     - 3056.5
     - 3948.0

The mean step, the offset and the span agree to the last printed digit between the schematic and
the extraction. The extraction carries capacitance only, and Magic writes each leg as the kit's
``res_high_po_5p73``, which calls the same model at the same length. The worst step errors are at
the level of the DC solution and say only that the ladder is monotonic and even. The schematic
figures come from ``signoff sim signoff/wralin_trim.toml ladder_steps --corner tt,ss_cold,ff_hot
--schematic``.

In the macro
------------

We ran the macro's two-tone and retrim benches at tt with the trim block extracted, beside the
extracted core and the schematic gate switches and bias (``signoff sim signoff/wralin.toml BENCH
--corner tt --samples 0 -j 1``, with the block's layout and merged extraction given to its cell).
The earlier figures are those of the last CI run, with the trim block as a schematic.

.. list-table:: Macro at tt
   :header-rows: 1

   * - Figure
     - Trim schematic (CI)
     - Trim extracted
   * - Gain (dB)
     - 12.75
     - 12.75
   * - Best code by the least swept a3
     - 17
     - 17 (nulls at codes 1.47 and 16.97)
   * - IMD3 at the best code (dBc)
     - -67.34
     - -67.26
   * - IMD3 at the fixed code (dBc)
     - -73.50
     - -73.53
   * - IMD3 improvement over bypass (dB)
     - 15.99
     - 15.91
   * - Two-tone optimum (retrim)
     - 13, -74.25 dBc
     - 13, -74.26 dBc
   * - IMD3 lost at the DC pick (dB)
     - 6.918
     - 7.00

The best code and the two-tone optimum did not move. The retrim search ran codes 11 to 18. Both runs were made with the offset of 24 unit legs, so they include
the 0.14 % change of the offset as well as the drawn block. The twotone deck's operating point
also gave the VBM level that the ladder_steps bench uses, 0.9505 V at tt. The other corners of
the macro were not run with the drawn block.
