CORE_GDS := build/gds/wralin_core.gds
CORE_EXTRACTED := build/extracted/wralin_core.spice
CORE_MERGED := build/extracted/wralin_core_merged.spice
CORE_SCHEMATIC := cells/wralin_core.spice cells/wralin_mgtr.spice cells/wralin_gaterc.spice

.PHONY: layout extracted
layout: $(CORE_GDS)
extracted: $(CORE_MERGED)

# DRAWN CORE
# the script also prints the strap lengths and renders doc/layout.png
$(CORE_GDS): layout/wralin_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/wralin_core.py $@ doc/layout.png

# MERGED EXTRACTION
# signoff extract refuses a stale or missing merged netlist, so the key is emptied for it
$(CORE_EXTRACTED): $(CORE_GDS) $(CORE_SCHEMATIC) signoff/wralin_core.toml
	signoff extract -D merged= signoff/wralin_core.toml wralin_core

$(CORE_MERGED): $(CORE_EXTRACTED) scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@
