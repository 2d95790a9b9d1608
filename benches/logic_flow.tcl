# DESIGN
read_liberty $env(LIBERTY)
read_db $env(ODB)
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK GATE
# The counter must still be clocked through the kit's gate, or its registers drop out of
# the slack unnoticed.
set block [ord::get_db_block]
set gate [$block findInst counter_clock_gate]
if {$gate eq "NULL" || ![string match sky130_fd_sc_hd__dlclkp_* [[$gate getMaster] getName]]} {
  error "the counter's clock gate is missing from the routed design"
}
set gated 0
set nets [list [[$gate findITerm GCLK] getNet]]
while {[llength $nets]} {
  set nets [lassign $nets net]
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} continue
    set master [[$iterm getInst] getMaster]
    if {[$master isSequential]} {
      incr gated
    } elseif {[string match *clkbuf* [$master getName]] || [string match *_buf_* [$master getName]]} {
      foreach output [[$iterm getInst] getITerms] {
        if {[$output isOutputSignal]} { lappend nets [$output getNet] }
      }
    }
  }
}
puts "gated_registers = $gated"
if {$gated == 0} {
  error "no register is clocked through the counter's clock gate"
}

# CONSTRAINTS
if {![check_setup -verbose]} {
  error "the routed design is not fully constrained"
}

# SLACK
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_checks -through [get_pins counter_clock_gate/GATE] -path_delay min_max -digits 4
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
