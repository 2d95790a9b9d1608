SECOND_ORDER := build/second_order
SECOND_ORDER_SUSPECTS := return_2f return_10m x_2f cascode_gate_2f gates_10m coupling
SECOND_ORDER_COMBINED := return_2f+x_2f+cascode_gate_2f return_2f+return_10m+x_2f+cascode_gate_2f+gates_10m+coupling
SECOND_ORDER_SOURCES := benches/second_order.toml benches/second_order.py benches/second_order_filters.py \
  wralin/second_order.py wralin/macrobench.py scripts/second_order_record.py

# one case on one board from its start code, three at a time: CASE BOARD [START]
SECOND_ORDER_RUN := bench=second_order; [ "$$1" = package ] && bench=second_order_package; \
  SECOND_ORDER_CASE=$$0 SECOND_ORDER_START=$$2 signoff sim benches/second_order.toml $$bench -j 1 --corner tt \
  --samples 0 --out $(SECOND_ORDER)/$$0.$$1 > $(SECOND_ORDER)/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"

.PHONY: second_order

# SECOND-ORDER TERMS
# Filters alone, then each board's own optimum from its DC pick, then every suspect made ideal
# alone, walking from that board's optimum. Every run's exit status goes into the record.
second_order: $(SECOND_ORDER)/record.txt

$(SECOND_ORDER)/record.txt: $(SECOND_ORDER_SOURCES) $(CORE_MERGED) $(SEQ_BUILD)/wralin_seq_hd.spice | $(VENV)/ready
	rm -rf $(SECOND_ORDER) && mkdir -p $(SECOND_ORDER)
	signoff sim benches/second_order.toml second_order_filters --corner tt --out $(SECOND_ORDER)/filters \
	  > $(SECOND_ORDER)/filters.log 2>&1; echo "filters tt: exit $$?" > $(SECOND_ORDER)/status.txt
	printf '%s\n' "baseline bare" "baseline package" | \
	  xargs -P 3 -L 1 sh -c '$(SECOND_ORDER_RUN)' >> $(SECOND_ORDER)/status.txt
	bare=$$($(PYTHON) scripts/second_order_record.py --best $(SECOND_ORDER) bare) && \
	package=$$($(PYTHON) scripts/second_order_record.py --best $(SECOND_ORDER) package) && \
	for case in $(SECOND_ORDER_SUSPECTS) $(SECOND_ORDER_COMBINED); do \
	  echo "$$case bare $$bare"; echo "$$case package $$package"; done | \
	  xargs -P 3 -L 1 sh -c '$(SECOND_ORDER_RUN)' >> $(SECOND_ORDER)/status.txt
	if $(PYTHON) scripts/second_order_record.py $(SECOND_ORDER) > $(SECOND_ORDER)/record.part; then \
	  mv $(SECOND_ORDER)/record.part $@; cat $@; \
	else mv $(SECOND_ORDER)/record.part $(SECOND_ORDER)/record_failed.txt; cat $(SECOND_ORDER)/record_failed.txt; exit 1; fi
