# SEQUENCER THROUGH THE STOCK FLOW
# layout and reports under build/flow, timed by the logic_flow bench
.PHONY: flow
flow:
	scripts/seq_flow.sh
