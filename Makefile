CONFIG := signoff/wralin.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The benches that signoff starts call python3, so the environment leads the PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all check test signoff twotone gm3 clean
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

signoff: logic $(VENV)/ready
	signoff run $(CONFIG)

check: test signoff

# MAIN JOB
# two-tone test at typical, with the spectrum left in build/twotone_tt.png
twotone: logic $(VENV)/ready
	signoff sim $(CONFIG) twotone --corner tt --samples 0
	cp build/signoff/wralin.sim.twotone/spec/twotone/tt/spectrum.png build/twotone_tt.png
	@echo "spectrum: build/twotone_tt.png"

# GM'' ANALYSIS
gm3: $(VENV)/ready
	$(PYTHON) scripts/gm3.py benches/gm3.sp build/gm3

clean:
	rm -rf build
