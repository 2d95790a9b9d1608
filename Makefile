CONFIG := signoff/wralin.toml
CONFIGS := signoff/wralin_core.toml signoff/wralin_bias.toml signoff/wralin_gatesw.toml signoff/wralin_trim.toml signoff/wralin.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches that signoff starts call python3, so the environment leads the PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The layout scripts need a Python with the klayout module, and the sequencer goes through the
# stock OpenROAD flow, both where this machine keeps them unless the caller names others.
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE FLOW_HOME

.PHONY: all check test signoff twotone sim gm3 crossings clean
all: logic

include mk/*.mk

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# TESTS
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: logic extracted model $(VENV)/ready
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# MAIN JOB
# two-tone test at typical, with the spectrum left in build/twotone_tt.png
twotone: logic extracted $(VENV)/ready
	signoff sim $(CONFIG) twotone --corner tt --samples 0
	cp build/signoff/wralin.sim.twotone/spec/twotone/tt/spectrum.png build/twotone_tt.png
	@echo "spectrum: build/twotone_tt.png"

# ONE BENCH AT ONE CORNER
# make sim BENCH=sparam CORNER=ss_cold, with AT=vdd=1.62 to move the corner and SAMPLES=8 for
# mismatch; the run lands in build/sim/BENCH.CORNER
BENCH ?= twotone
CORNER ?= tt
SAMPLES ?= 0
sim: logic extracted model $(VENV)/ready
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) $(if $(AT),--at $(AT)) \
	  --out build/sim/$(BENCH).$(CORNER)

# GM'' ANALYSIS
gm3: $(VENV)/ready
	$(PYTHON) scripts/gm3.py benches/gm3.sp build/gm3

# CROSSINGS OF THE RANGES
# the shortest bench of each block, once at each crossing, outside CI
CROSSINGS := ss_hot_low ff_hot_low ff_hot_passives_high ss_cold_passives_low
crossings: logic extracted $(VENV)/ready
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in sparam wake twotone; do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 -j 1 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^row\|: " build/crossings/*.log

clean:
	rm -rf build
