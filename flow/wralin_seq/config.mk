FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = wralin_seq
export DESIGN_NICKNAME = wralin_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wralin_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Delay cells are not for logic. The port buffers otherwise come out as clkdlybuf4s15_1,
# whose licon.8a markers Magic's full DRC flags.
export DONT_USE_CELLS = *clkdlybuf* *dlygate* *dlymetal*

# CORNERS
# The stock flow repairs only the corners it is given. These are the kit's libraries nearest
# to the macro's ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) corners. The ss library's
# 1.60 V is pessimistic for setup. The ff library runs 30 mV lower and 15 C hotter than ff_hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The core is far larger than the cells need so that the met4 and met5 straps of the
# stock grid, 27 um apart, each cross it twice.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# conb_1 beside some cells breaks npc.2, so it gets a site of space on each side at
# every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl

# ROUTING
export OR_SEED = 7

# CLOCK TREE
# CLK keeps running in power-down, so only the gated counter clock gets a tree. The stock tree
# on CLK itself, with its latency-balancing delay buffers, added ten clkbuf_2 that toggle in
# power-down and raised the macro's power-down current at ff_hot from about 2.5 to 8.3 uA. CLK
# reaches the synchroniser and the clock gate through its port buffer alone.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
  -clk_nets counter_clk -dont_use_dummy_load
