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

# GATE NETLIST
# abc hangs with a dumb terminal and a long TMPDIR.
$(SEQ_BUILD)/wralin_seq_hd.json: $(SEQ_RTL) scripts/seq_synth.tcl | $(SEQ_BUILD)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(SEQ_BUILD)/wralin_seq_hd.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/wralin_seq_hd.spice: $(SEQ_BUILD)/wralin_seq_hd.json scripts/seq_spice.py | $(VENV)/ready
	$(PYTHON) scripts/seq_spice.py $< $(SEQ_HD_SPICE) $@
