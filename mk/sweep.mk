SWEEP := build/sweep
SWEEP_RUNS := sweep.tt sweep.ss_cold sweep.ff_hot sweep_points.tt
SWEEP_SOURCES := benches/sweep.toml benches/sweep.py benches/sweep_points.py wralin/macrobench.py wralin/stagemodel.py

.PHONY: sweep

# MODEL SWEEP
# IMD3 against input power and code on the model at three corners, transistor points at tt beside
# it; every run's exit status goes into the record, so a failed run is kept as well
sweep: $(SWEEP)/record.txt

$(SWEEP)/record.txt: $(SWEEP_SOURCES) $(CORE_MERGED) $(MODEL_OSDI) $(SEQ_BUILD)/wralin_seq_hd.spice | $(VENV)/ready
	rm -rf $(SWEEP) && mkdir -p $(SWEEP)
	printf '%s\n' $(SWEEP_RUNS) | tr . ' ' | \
	  xargs -P 4 -n 2 sh -c 'signoff sim benches/sweep.toml $$0 -j 1 --corner $$1 --out $(SWEEP)/$$0.$$1 \
	    > $(SWEEP)/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"' > $(SWEEP)/status.txt
	if $(PYTHON) scripts/sweep_record.py $(SWEEP) > $(SWEEP)/record.part; then \
	  mv $(SWEEP)/record.part $@; cat $@; \
	else mv $(SWEEP)/record.part $(SWEEP)/record_failed.txt; cat $(SWEEP)/record_failed.txt; exit 1; fi
