SEQ_BUILD := build/seq
SEQ_RTL := rtl/wralin_seq.sv
SEQ_HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(SEQ_BUILD)/wralin_seq.vvp $(SEQ_BUILD)/wralin_seq_hd.spice

$(SEQ_BUILD):
	mkdir -p $@

# RTL FOR D_COSIM
$(SEQ_BUILD)/wralin_seq.vvp: $(SEQ_RTL) | $(SEQ_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wralin_seq -o $@ \
	  $(SEQ_HD_VERILOG)/primitives.v $(SEQ_HD_VERILOG)/sky130_fd_sc_hd.v $(SEQ_RTL)

# ROUTED NETLIST
# The wake bench runs the sequencer as the stock flow routes it, with its clock tree and the
# SPEF wire loads, so that the logic's own power-down current is the one that gets built.
SEQ_FLOW := build/flow/results/sky130hd/wralin_seq/base
SEQ_FLOW_SOURCES := $(SEQ_RTL) $(wildcard flow/wralin_seq/*) scripts/seq_flow.sh
SEQ_PORTS := clk rst_n en lin_en bias_en cas_en aux_en ready

$(SEQ_FLOW)/6_final.v $(SEQ_FLOW)/6_final.spef &: $(SEQ_FLOW_SOURCES)
	scripts/seq_flow.sh

$(SEQ_BUILD)/wralin_seq_routed.json: $(SEQ_FLOW)/6_final.v scripts/seq_routed.tcl | $(SEQ_BUILD)
	TMPDIR=/tmp TERM=xterm yosys -q -c scripts/seq_routed.tcl

$(SEQ_BUILD)/wralin_seq_hd.spice: $(SEQ_BUILD)/wralin_seq_routed.json $(SEQ_FLOW)/6_final.spef scripts/seq_spice.py | $(VENV)/ready
	$(PYTHON) scripts/seq_spice.py $< $(SEQ_HD_SPICE) $@ --ports "$(SEQ_PORTS)" --spef $(SEQ_FLOW)/6_final.spef
