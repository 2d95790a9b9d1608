Clock tree running in power-down
================================

The stock flow built its clock tree on CLK itself: a tree for the clock gate's input, a tree for
the three synchroniser and AUX_EN flops, and three delay buffers to balance them against the gated
counter's tree. Ten clkbuf_2 sat ahead of the gate and toggled at 32 MHz in power-down. The wake
bench did not see them, because it ran the netlist that Yosys synthesised before placement.

Run with the routed netlist in the wake bench at ff_hot, the macro drew 8.06 and 8.32 uA in
power-down at codes 0 and 31, against 2.42 and 2.68 uA with the synthesised netlist and the 5 uA
limit (``signoff sim signoff/wralin.toml wake --corner ff_hot`` on a copy, routed netlist without
wire loads).

Fix:

- The flow builds a tree on the gated counter clock alone (``CTS_ARGS`` with ``-clk_nets
  counter_clk``), and CLK reaches the four ungated sinks through its port buffer. The routed design
  then has three clkbuf_2, and the slack is still positive at both corners.
- The wake bench runs the routed netlist (``scripts/seq_routed.tcl`` and ``scripts/seq_spice.py``),
  with a capacitor on every net from the SPEF file, so the powerdown_current row judges the logic
  as it is built.

With both, the macro draws 2.47 and 2.73 uA in power-down at ff_hot (wake, extracted core, routed
sequencer with wire loads).

The synthesised netlist also raised READY 1.436 us after EN at tt, 46 CLK edges, where the RTL (the
whole bench) and the routed netlist give 1.561 us, 50 edges (wake_code0.dat of the two wake runs at
tt). The cause was not traced, since that netlist is no longer used.
