Bias side of the macro
======================

The stage's three gates take their DC bias from a replica of the main device, a trim ladder below
it and a set of enable switches. IBIAS (50 uA from the board) is copied by long-channel mirrors
into the replica, into the ladder and into the two cascode-gate stacks, so Iq follows IBIAS and
not the supply. The figures below were made with the bias blocks as schematics and the core from
its merged extraction, and each names its run. The blocks are now drawn, and the notes Layout of
the bias block, Layout of the trim block and Layout of the gate switches give their figures.

Bias scheme
-----------

IBIAS lands on a long-channel nfet diode behind 4 kohm, which puts the IBIAS pin near 1.05 V and
leaves the board's pfet source in saturation down to 1.62 V. Copies of that diode feed:

- a low-threshold pfet mirror with a unit of 25 uA. Its reference and every pfet that feeds VBM
  are cascoded, and the nfet that sets the unit has a cascode gated from the pin, so neither side
  of the mirror sees VDD.
- six pfet units (150 uA) into VBM. The ladder hangs from VBM and an nfet copy of IBIAS sinks
  ITRIM (50 uA) at its foot, so the replica carries exactly 2 x IBIAS and the ladder drop is
  ITRIM x R(code).
- a replica of two unit fingers of M1 under six fingers of the cascode, diode-connected at VBM.
  M1 has 240 fingers, so it carries 120 times the replica current, 12 mA at 50 uA a finger.
  The replica's fingers and source strips have the stage's geometry (1.2 um fingers, three licons
  and the same via stack a strip, 50 uA a strip). Its sources are ports (reps, and boosts for the
  charge path's replica), and the analog top carries their strips and ends them on M1's source bar
  (a Kelvin connection), so a drop on the stage's ground return enters both gate-source voltages
  alike (see Source strips below).
- two cascode-gate stacks, each a diode at the cascode's density over a resistor. The cascode
  gates then sit at VGS3 plus the resistor's drop, and node x at about that drop, 0.64 V at tt.
  At 1.62 V the stacks' pfet feeds leave saturation and x follows VDD down (0.54 V at ss_cold).
  One stack
  (12.5 uA) serves the replica's cascode alone, the other (37.5 uA) drives VBC for M3. Keeping
  them apart leaves VBM untouched when M3's gate bypass draws its charge at CAS_EN.

Two replica fingers cut the replica's share of the Iq spread under mismatch by about a factor of
1.4 against one finger, for 50 uA more. The bias and ladder current is 0.287 mA at tt (IBIAS included), under
the 0.3 mA budget.

.. list-table:: Blocks and ports
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - wralin_bias
     - ibias vbm vbc itrim bias_en cas_en reps boosts vdd vss
     - IBIAS mirrors, replica, ladder sink, cascode-gate stacks, charge path
   * - wralin_trim
     - vbm vba itrim t0 t1 t2 t3 t4 bias_en vdd vss
     - ladder (3.4 kohm and 31 x 143 ohm at tt), five-level tap tree of transmission gates
   * - wralin_gatesw
     - vbm vba vbc nbm nba nbc bias_en aux_en cas_en vdd vss
     - series switches to the gate resistors and their pull-downs

wralin_bias gained the cas_en port, which the charge path needs. The instance line in the
analog top passes it.

Tap path
--------

Every switch in the tap tree and the main and auxiliary series switches are transmission gates of
low-threshold devices (tree: 20 um nfet, 60 um pfet at 0.35 um). The nfet carries the low taps
and the pfet the high ones, so VBA from 0.55 to 0.85 V passes at every corner. In power-down both
sides of every switch are at VSS, so the low thresholds cost no leakage. The cascode switch is a
pfet alone with its gate at VSS. Its n-well sits at VDD, up to 0.6 V above its source at
VBC = 1.2 V, and at 4 um it measured 1.87 kohm at tt. The series switches are now 24 um nfets and
48 um pfets on the main and auxiliary paths and a 24 um pfet on the cascode path, which keeps
each path under 0.8 kohm at every corner (Layout of the gate switches).

Charge path and settling
------------------------

The DC blocks take about 20 pC when the gates rise. During the bias step (BIAS_EN high, CAS_EN
low) four more pfet units and a second two-finger replica are switched onto VBM. VBM then
charges at 250 uA and has a quarter of its normal impedance, while its level stays within 0.5 mV
of the final value (2.5 mV at ff_hot) because the added current and fingers keep the replica's ratio. Both switch
off when CAS_EN rises.

The auxiliary gate path is the slowest. At ss_cold and code 0 it is the ladder above the tap
with the tap tree (6.0 kohm), the series switch (0.5 kohm at VBA = 0.85 V), the 8 kohm gate resistor and VBM's
own impedance, against about 12.7 pF. Its time constant reads about 0.2 us from the waveform,
above the 150 ns target, and most of it is the ladder's offset and the gate resistor,
which this block does not set. The main gate settles with about 0.12 us and the cascode gate
with about 0.11 us after the 0.2 us that the VBC stack needs to deliver the bypass's charge.
Iq still enters its 2% band well inside 1.5 us at ss_cold and code 0 (table below).

Wake bench
----------

wake runs the sequencer as kit cells with the macro, at code 0 and then at code 31, in one deck
with two transients. EN is high from 0.2 to 4.2 us and the off window is 5.2 to 6.2 us. For each
code the post script prints iq_ma, ipd_ua and settle_us. It withholds settle_us unless READY
rose and Iq is within 30% of 14 mA, and it refuses a run whose clock-averaged Iq moves by more
than 0.5% of Iq in the last microsecond before EN falls.

Figures
-------

The wake figures come from the final bias with the extracted core. The tt rows were run again
with the replica's source strips, and the other rows come from the poly-degenerated replica. The operating points come from
the tt, ss_cold and ff_hot two-tone decks of the same runs, read with ``op`` at code 0 under
``ngspice -b`` with the kit's ``ngbehavior=hsa``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Run
   * - iq_ma at 1.62, 1.80, 1.98 V, code 0
     - tt
     - 15.01, 15.38, 15.69 mA (-2.4%, +2.1%)
     - ``signoff sim signoff/wralin.toml wake --corner tt --at vdd=1.62,1.98`` and
       ``signoff sim signoff/wralin.toml wake --corner tt``, with the replica's source strips
   * - iq_ma at 1.62, 1.80, 1.98 V, code 31
     - tt
     - 12.52, 12.83, 13.10 mA (-2.4%, +2.1%)
     - same runs
   * - settle_us, code 0 and code 31
     - tt
     - 1.196 us, 1.174 us
     - same runs, 1.8 V
   * - settle_us, code 0 and code 31
     - ss_cold
     - 1.117 us, 1.048 us
     - ``signoff sim signoff/wralin.toml wake --corner tt,ss_cold,ff_hot``
   * - settle_us, code 0 and code 31
     - ff_hot
     - 0.985 us, 0.992 us
     - same run
   * - ipd_ua, code 0 and code 31
     - ff_hot
     - 2.42 uA, 2.68 uA
     - same run
   * - ipd_ua, code 0 and code 31
     - ss_cold
     - 1.23 uA, 1.22 uA
     - same run
   * - M1 current, per finger, code 0
     - tt
     - 11.91 mA, 49.6 uA
     - operating point of the tt two-tone deck
   * - M1 current, per finger, code 0
     - ss_cold, ff_hot
     - 11.67 mA (48.6 uA), 12.17 mA (50.7 uA)
     - operating points of those corners' decks
   * - node x (M1's drain-source voltage), code 0
     - tt, ss_cold, ff_hot
     - 0.627 V, 0.535 V, 0.621 V
     - same decks
   * - bias and ladder current with IBIAS
     - tt
     - 0.287 mA
     - tt deck, I(VDD) less I(M3) and the board reference's 50 uA

The tap path figures below were taken with the ladder that the trim first had (4.1 kohm and
120 ohm steps at tt). The tap tree is unchanged. Today's ladder (3.39 kohm and 143 ohm steps)
puts VBA 35 mV higher at code 0 and within 2 mV of it at code 31.

The tap path's resistance is the AC resistance at 1 Hz between the selected tap and VBA, with VBM
held at its corner value and ITRIM sunk at the foot (build/bias_run/tap_CORNER_CODE.sp, run with
``ngspice -b``). The last column is the Thevenin resistance at VBA, which adds the ladder above
the tap.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (kohm)
     - Code 10 (kohm)
     - Code 19 (kohm)
     - Code 31 (kohm)
     - At VBA, code 0 (kohm)
   * - tt
     - 0.36
     - 0.33
     - 0.31
     - 0.29
     - 4.54
   * - ss_cold
     - 1.44
     - 0.79
     - 0.54
     - 0.39
     - 6.03
   * - ff_hot
     - 0.27
     - 0.26
     - 0.25
     - 0.25
     - 3.97

At ss_cold, with VBM forced so that VBA is 0.85 V at code 0, the tap path is 2.29 kohm
(build/bias_run/tap_ss_cold_0_vba085.sp). With the tap switches drawn in fingers it is
2.36 kohm, inside the 3 kohm budget (Layout of the trim block, Matching).

Source strips
-------------

The capacitance-only extraction of the core puts every device source on its vss port and carries
no contact or strip resistance. The stage's source strips are therefore carried one level up, in
the analog top, as a lumped resistor from the layout script's figure. Each replica's fingers are
drawn like the stage's (1.2 um, three licons and three mcons a strip, two via1 onto the met2 bus),
so its strips carry 50 uA each like a main finger's and follow the stage's strips over process and
temperature. Until the bias is drawn, their resistance is carried in the analog top as well,
computed by the same script from the same cut counts. The replicas carry no poly degeneration.

.. list-table:: Lumped strip elements in the analog top
   :header-rows: 1

   * - Element
     - Value
     - Layout figure (``make layout``)
     - Temperature coefficient
   * - rstrips (stage, core_vss to source)
     - 0.26 ohm
     - ``source_ohm``, 0.264 ohm for 282 strips
     - none
   * - rrepstrips (replica, reps to source)
     - 34.7 ohm
     - ``replica_source_ohm``, two strips of 67.2 ohm in parallel with 6 via2 and 6 via3
     - none
   * - rbooststrips (charge-path replica, boosts to source)
     - 34.7 ohm
     - as above
     - none

The replica previously took three res_high_po legs (34 ohm at tt) for this drop. The strips
replace them at 0.08 mV more drop, and Iq moved by under 0.1 % at tt:

.. list-table::
   :header-rows: 1

   * - Code
     - Iq with the poly (mA)
     - Iq with the strip estimate (mA)
     - Change
   * - 0
     - 15.364
     - 15.376
     - +0.077 %
   * - 31
     - 12.826
     - 12.834
     - +0.066 %

Both columns come from ``signoff sim signoff/wralin.toml wake --corner tt -j 1`` (extracted core,
schematic bias), read to four decimals from the same 3.2 to 4.2 us window that the bench's iq_ma
uses. The two runs show about 0.9 % of Iq a millivolt of replica drop, so a double count of
the strips (poly and strips together, 3.4 mV more) would have shown as about 3 % more Iq.

Auxiliary current in the stage's strips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage's strips are shared by the main and auxiliary fingers, so they carry the auxiliary
current as well, which the replica does not see. M1's source then sits higher than the replica
implies, by the auxiliary current times the strip resistance. That part falls with the code as
the auxiliary device turns off. We measured it in a copy of the wake deck at tt that also saves
the strip nodes and both devices' drain currents, and then ran it again with rstrips scaled at
each code so that it drops only M1's share. The difference is the auxiliary part's effect.

.. list-table:: Auxiliary part of the stage's strip drop at tt (extracted core, schematic bias)
   :header-rows: 1

   * - Figure
     - Code 0
     - Code 31
   * - M2 current
     - 2.717 mA
     - 0.037 mA
   * - stage's strip drop (core_vss to source)
     - 3.908 mV
     - 3.249 mV
   * - replica's strip drop (reps to source)
     - 3.499 mV
     - 3.499 mV
   * - auxiliary part, 0.26 ohm x M2 current
     - 0.71 mV
     - 0.01 mV
   * - M1 current, strips as carried / M1's share only
     - 12.365 / 12.426 mA
     - 12.504 / 12.505 mA
   * - Iq, strips as carried / M1's share only
     - 15.376 / 15.463 mA
     - 12.834 / 12.835 mA

The runs are the wake deck of ``signoff sim signoff/wralin.toml wake --corner tt`` run with
``ngspice -b``, with ``meas`` over the bench's 3.2 to 4.2 us window added. rstrips was 0.26 ohm, then
0.2132 ohm at code 0 and 0.2592 ohm at code 31 for M1's share only. The first run's Iq equals the
bench's to four decimals.

At code 0 the auxiliary part costs M1 0.49 % of its current and Iq 0.57 %. At code 31 it is
under 0.01 %. This is part of the spread of Iq over the codes, and the replica cannot remove it
because the auxiliary current depends on the code.

At code 31, where M2 is off, the replica's strips still drop 0.25 mV more than the stage's. M1's
current spreads over 282 strips that it shares with the auxiliary fingers, about 44 uA a strip
against the replica's 50 uA. At about 0.9 % a millivolt this raises Iq by about 0.2 % at every
code.

RC extraction of the replica's strips
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Outside CI, we compared the replica's estimate once with a Magic extraction with resistance. Two
fingers were drawn with the layout script's own row and via primitives (sources on a main row's
double via1 bus), and the source bus was taken up a 1.0 by 1.2 um stack of 6 via2 and 6 via3 to a
metal 4 pad, the Kelvin end. A body tap was added on its own net. Magic 8.3.629 with the kit's
sky130A technology extracted it with ``extract do resistance``, ``extresist all`` (tolerance 1)
and ``ext2spice extresist on``, and once more without resistance. The test cell's script and
decks were run once and are not kept in the project. The stage's source network was not extracted.

- Each source strip extracts to 84.0 ohm, and the stack to 1.17 ohm, so 43.1 ohm from the
  fingers' sources to the Kelvin end against the estimate's 34.7 ohm.
- The contacts agree. The drain strip extracts to 69.8 ohm of licons, mcons, via1 and metal in
  common, where the script's arithmetic for a strip with one via1 gives 69.6 ohm, and to 16.5 ohm
  for each finger side. That 16.5 ohm is the diffusion from the gate edge to the licons, which the
  script leaves out of both figures.
- The diffusion is a term of each finger, not of each strip. A main finger and a replica finger
  at 50 uA each see 0.83 mV of it, so it moves both gate-source voltages alike and does not
  change Iq to first order.
- The kit's nfet_01v8 already puts nrs x rsh in series with the source, 60.4 ohm a finger for
  the stage's merged devices and the replica alike.

The extracted cell and the capacitance-only cell on the lumped 34.7 ohm were each run
diode-connected at 100 uA (tt, ``ngspice -b``, ``op`` at each temperature). For comparison, the
capacitance-only cell was also run on the previous bias's three poly legs.

.. list-table:: Drop from the replica's sources to the Kelvin end at 100 uA (mV)
   :header-rows: 1

   * - Temperature
     - RC extraction
     - Lumped 34.7 ohm
     - Poly, three legs
   * - -40 C
     - 4.314
     - 3.470
     - 3.347
   * - 27 C
     - 4.314
     - 3.470
     - 3.388
   * - 85 C
     - 4.314
     - 3.470
     - 3.436

The gate-source voltage at the Kelvin end is 1.41 to 1.42 mV higher with the RC extraction than
with the lumped estimate at all three temperatures. Magic writes its resistors as plain values,
and ngspice gives them no temperature coefficient, so the extracted drop does not move with
temperature. Only the poly moved, with the kit's coefficient of about 210 ppm/K. No simulation
here shows how the contacts change over temperature. The replica's strips and the stage's are the
same contacts in the same geometry, so on silicon they follow each other.

Power-down
----------

With BIAS_EN low every nfet of the IBIAS mirror is open at its source, the pfet gates are pulled
to VDD, and VBM and both cascode-gate stacks are pulled to VSS. No pull-down meets a live source,
because each source is off first. The IBIAS pin then rises to the board's supply and carries no
current. The gate resistors' far ends sit at VSS through the gate switches' pull-downs, so leakage
flows through the stacked M1 and M3, the logic and the switches only.

Open points
-----------

- The auxiliary gate path's time constant is about 0.2 us at ss_cold, over the 150 ns target.
  Iq still settles 1.117 us after EN there at code 0, so we have not shortened it.
