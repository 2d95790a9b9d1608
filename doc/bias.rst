Bias side of the macro
======================

The stage's three gates take their DC bias from a replica of the main device, a trim ladder below
it and a set of enable switches. IBIAS (50 uA from the board) is copied by long-channel mirrors
into the replica, into the ladder and into the two cascode-gate stacks, so Iq follows IBIAS and
not the supply. The bias blocks are simulated from their schematics and the core from its merged extraction.
Each figure below names its run.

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
pfet alone, since VBC (1.2 to 1.36 V) gives it over 1.2 V of drive with its gate at VSS.

Charge path and settling
------------------------

The DC blocks take about 20 pC when the gates rise. During the bias step (BIAS_EN high, CAS_EN
low) four more pfet units and a second two-finger replica are switched onto VBM. VBM then
charges at 250 uA and has a quarter of its normal impedance, while its level stays within 0.5 mV
of the final value (2.5 mV at ff_hot) because the added current and fingers keep the replica's ratio. Both switch
off when CAS_EN rises.

The auxiliary gate path is the slowest. At ss_cold and code 0 it is the ladder above the tap
with the tap tree (6.0 kohm), the series switch (0.5 kohm), the 8 kohm gate resistor and VBM's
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

The wake figures come from the final bias with the extracted core. The operating points come from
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
     - 14.38, 14.73, 15.02 mA (-2.4%, +2.0%)
     - ``signoff sim signoff/wralin.toml wake --corner tt --at vdd=1.62,1.8,1.98``
   * - iq_ma at 1.62, 1.80, 1.98 V, code 31
     - tt
     - 12.09, 12.38, 12.63 mA (-2.3%, +2.0%)
     - same run
   * - settle_us, code 0 and code 31
     - tt
     - 1.048 us, 1.041 us
     - same run, 1.8 V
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
(build/bias_run/tap_ss_cold_0_vba085.sp).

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
