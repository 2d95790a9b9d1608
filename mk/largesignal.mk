LARGESIGNAL := build/largesignal
# spelled out, since layout.mk and logic.mk are read after this file
LARGESIGNAL_BUILT := build/extracted/wralin_core_merged.spice build/seq/wralin_seq_hd.spice
LARGESIGNAL_RUNS := power.tt im3_power_17.tt im3_power_13.tt power.ss_cold power.ff_hot harmonic_step.tt
LARGESIGNAL_SOURCES := benches/largesignal.toml benches/power.py benches/im3_power.py benches/harmonic_step.py \
  wralin/largesignal.py wralin/macrobench.py wralin/spectrum.py

.PHONY: largesignal

# LARGE-SIGNAL RUNS
# compression, supply current and ports at three corners, IM3 against power at two codes and the
# time-step check at tt, two at a time; every run's exit status goes into status.txt
largesignal: $(LARGESIGNAL)/record.txt

$(LARGESIGNAL)/status.txt: $(LARGESIGNAL_SOURCES) $(LARGESIGNAL_BUILT) | $(VENV)/ready
	rm -rf $(LARGESIGNAL) && mkdir -p $(LARGESIGNAL)
	printf '%s\n' $(LARGESIGNAL_RUNS) | tr . ' ' | \
	  xargs -P 2 -n 2 sh -c 'signoff sim benches/largesignal.toml $$0 -j 1 --corner $$1 --samples 0 \
	    --out $(LARGESIGNAL)/$$0.$$1 > $(LARGESIGNAL)/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"' > $@.part
	mv $@.part $@

# RECORD AND PLOTS
$(LARGESIGNAL)/record.txt: $(LARGESIGNAL)/status.txt scripts/largesignal_record.py | $(VENV)/ready
	if $(PYTHON) scripts/largesignal_record.py $(LARGESIGNAL) doc > $(LARGESIGNAL)/record.part; then \
	  mv $(LARGESIGNAL)/record.part $@; cat $@; \
	else mv $(LARGESIGNAL)/record.part $(LARGESIGNAL)/record_failed.txt; cat $(LARGESIGNAL)/record_failed.txt; exit 1; fi
