INTERFACE := build/interface
INTERFACE_RUNS := pin_rules.tt pin_charge.tt ibias.tt trim_step.tt modes.tt ibias.ss_cold ibias.ff_hot \
  modes.ff_hot pin_rules.ss_cold
INTERFACE_SOURCES := benches/interface.toml benches/modes.sp benches/modes.py benches/ibias.sp benches/ibias.py \
  benches/trim_step.sp benches/trim_step.py benches/pin_rules.sp benches/pin_rules.py benches/pin_charge.sp \
  benches/pin_charge.py wralin/interface.py scripts/interface_record.py

.PHONY: interface

# PINS, MODES AND RULES
# one run at a time, tt first; every run's exit status goes into the record, so a failed run is kept
interface: $(INTERFACE)/record.txt

# literal paths, since layout.mk and logic.mk are read after this file
$(INTERFACE)/record.txt: $(INTERFACE_SOURCES) build/extracted/wralin_core_merged.spice build/seq/wralin_seq_hd.spice | $(VENV)/ready
	rm -rf $(INTERFACE) && mkdir -p $(INTERFACE)
	git describe --always --dirty > $(INTERFACE)/commit.txt
	for run in $(INTERFACE_RUNS); do \
	  bench=$${run%.*}; corner=$${run#*.}; \
	  signoff sim benches/interface.toml $$bench -j 1 --corner $$corner --samples 0 --out $(INTERFACE)/$$run \
	    > $(INTERFACE)/$$run.log 2>&1; echo "$$bench $$corner: exit $$?" >> $(INTERFACE)/status.txt; \
	done
	if $(PYTHON) scripts/interface_record.py $(INTERFACE) > $(INTERFACE)/record.part; then \
	  mv $(INTERFACE)/record.part $@; cat $@; \
	else mv $(INTERFACE)/record.part $(INTERFACE)/record_failed.txt; cat $(INTERFACE)/record_failed.txt; exit 1; fi
