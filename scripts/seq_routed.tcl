yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ROUTED NETLIST OF THE STOCK FLOW
read_liberty -lib -ignore_miss_dir $lib
read_verilog build/flow/results/sky130hd/wralin_seq/base/6_final.v
hierarchy -check -top wralin_seq
write_json build/seq/wralin_seq_routed.json
