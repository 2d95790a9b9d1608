DATASHEET := build/datasheet
DATASHEET_RUNS := wake.tt sparam.tt sparam.ss_cold sparam.ff_hot

.PHONY: datasheet

# DATASHEET CURVES
# the runs go two at a time, the long wake run first, then the plots land in doc/datasheet_*.png and the
# table's figures in summary.csv; the IMD3 curves come from the model sweep's runs
datasheet: logic extracted build/sweep/record.txt $(VENV)/ready
	mkdir -p $(DATASHEET)
	printf '%s\n' $(DATASHEET_RUNS) | tr . ' ' | \
	  xargs -P 2 -n 2 sh -c 'signoff sim $(CONFIG) $$0 -j 1 --corner $$1 --out $(DATASHEET)/$$0.$$1 \
	    > $(DATASHEET)/$$0.$$1.log 2>&1; status=$$?; echo "$$0 $$1: exit $$status"; exit $$status'
	$(PYTHON) scripts/datasheet.py $(DATASHEET) build/sweep doc
