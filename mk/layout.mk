CORE_GDS := build/gds/wralin_core.gds
CORE_EXTRACTED := build/extracted/wralin_core.spice
CORE_MERGED := build/extracted/wralin_core_merged.spice
CORE_SCHEMATIC := cells/wralin_core.spice cells/wralin_mgtr.spice cells/wralin_gaterc.spice

# drawn blocks beside the core, each with its own script, schematic and configuration
BLOCKS := wralin_bias wralin_gatesw wralin_trim
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
BLOCK_EXTRACTED := $(BLOCKS:%=build/extracted/%.spice)
BLOCK_MERGED := $(BLOCKS:%=build/extracted/%_merged.spice)
.SECONDARY: $(BLOCK_EXTRACTED)

.PHONY: layout extracted
layout: $(CORE_GDS) $(BLOCK_GDS)
extracted: $(CORE_MERGED) $(BLOCK_MERGED)

# DRAWN CORE
# the script also prints the strap lengths and renders doc/layout.png
$(CORE_GDS): layout/wralin_core.py layout/primitives.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/wralin_core.py $@ doc/layout.png

# DRAWN BLOCKS
# each script prints its own figures and renders doc/layout_NAME.png
build/gds/wralin_%.gds: layout/wralin_%.py layout/primitives.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@ doc/layout_$*.png

# MERGED EXTRACTION
# signoff extract refuses a stale or missing merged netlist, so the key is emptied for it
$(CORE_EXTRACTED): $(CORE_GDS) $(CORE_SCHEMATIC) signoff/wralin_core.toml
	signoff extract -D merged= signoff/wralin_core.toml wralin_core

build/extracted/wralin_%.spice: build/gds/wralin_%.gds cells/wralin_%.spice signoff/wralin_%.toml
	signoff extract -D merged= signoff/wralin_$*.toml wralin_$*

build/extracted/%_merged.spice: build/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@
