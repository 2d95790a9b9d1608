Wake-up sequencer
=================

``rtl/wralin_seq.sv`` wakes the stage in three steps on a 32 MHz CLK and powers it down at once.

.. list-table::
   :header-rows: 1

   * - Step
     - CLK edges after EN rises
     - Outputs
   * - 1
     - 2
     - BIAS_EN high, AUX_EN high when LIN_EN is high
   * - 2
     - 18
     - CAS_EN high
   * - 3
     - 50
     - READY high

EN low or RST_N low clears the synchroniser, the counter and every output without the clock, so
any EN low restarts the sequence (DR-9). The sequencer has no power-on reset, so EN or RST_N
must be low while VDD comes up. The counter is clocked through the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), which the synchronised EN opens, so in power-down only the two
synchroniser flops, the AUX_EN flop and the gate see CLK (DR-7). LIN_EN is sampled on every edge
while EN is high.

Testbench
---------

``benches/logic_sim.sv`` wraps the RTL, with the kit's functional cell models for the clock gate,
around a reference model written from the table above. The reference counts the CLK edges seen
with EN and RST_N both high since either was last low. The ``logic_sim`` bench compiles and runs it
in Icarus and prints the checks, the failures and the reset test's unknown bits.

- Reset test: inputs and state start unknown, RST_N falls between edges, and every output bit is
  checked for X or Z until READY is reached again.
- 10 ns EN dips while READY is high, with CLK high, across its falling edge and with CLK low.
- 10 ns EN dips at 1, 2, 10, 17, 18, 30 and 49 edges after EN.
- LIN_EN changes while READY is high and while EN is low.
- RST_N in every step, as a 10 ns pulse between edges and held across three edges.
- 4000 cycles of random traffic from a fixed seed (20261223), with dips of 0.5 to 26 ns and long
  lows of 1 to 8 cycles.

Outputs are compared 1 ns before every rising edge and in the middle of each dip and pulse.
Stimulus moves only from 2 to 28 ns after a rising edge, because a change on an edge is a race in
a zero-delay simulation, so an input that changes exactly on an edge is not covered.

``signoff sim signoff/wralin.toml logic_sim --corner tt`` gave 20404 checks, 0 failures and 0
unknown bits. The planted fault ``tests/faults/seq_dip_keeps_count.patch`` (EN clears only the
outputs, as before DR-9) gave 2532 failures.

Physical flow
-------------

``scripts/seq_flow.sh`` runs the stock OpenROAD flow on sky130hd from ``flow/wralin_seq/`` into
``build/flow``, and the ``logic_flow`` bench times the routed design with its SPEF in OpenSTA, one
corner at a time, with a 5 % derate (``benches/logic_flow.tcl``).

- Corners: sky130_fd_sc_hd ss_n40C_1v60 for slow and ff_100C_1v95 for fast, the kit's libraries
  nearest to ss_cold and ff_hot. The slow library's 1.60 V is pessimistic for setup, and the fast
  one is 30 mV low for hold.
- The bench refuses a run in which the clock gate is missing or clocks no register, in which
  check_setup is not clean, or in which the router's log and its DRC report disagree.
- Only the gated counter clock gets a clock tree. CLK reaches the synchroniser and the gate through
  its port buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - Routing, antenna and DRC violations
     - 0
     - ``signoff sim signoff/wralin.toml logic_flow --corner tt``
   * - Worst slack, slow corner
     - 0.716 ns for hold, 22.18 ns for setup
     - same
   * - Worst slack, fast corner
     - 0.228 ns (hold)
     - same
   * - Cells
     - 43 logic cells, 3 of them clkbuf_2 on the gated clock
     - ``build/flow/results``

The flow's KLayout deck runs with its front-end rules off, so Magic's full DRC was run once by hand
on an earlier routed GDS of the same design (0 errors). It is not part of the bench.

Power-down current of the routed logic
--------------------------------------

The wake bench first ran the sequencer as Yosys synthesised it, without the flow's clock tree. With
the stock tree the routed netlist had 13 clkbuf_2, ten of them on CLK ahead of the gate (a latency-
balancing pair of trees and three delay buffers), all toggling in power-down. Run in the wake bench
at ff_hot, that netlist drew 8.06 and 8.32 uA at codes 0 and 31 against the 5 uA limit, where the
synthesised one drew 2.42 and 2.68 uA. The tree is now built on the gated counter clock alone, and
the wake bench runs the routed netlist with the SPEF wire loads, so the row judges the logic that
gets built (doc/failures/routed_clock_tree.rst). With that netlist the macro draws 2.47 and 2.73 uA
at ff_hot and 1.47 uA at tt in power-down (``signoff sim signoff/wralin.toml wake --corner
ff_hot`` and ``--corner tt``, extracted core).
