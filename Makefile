SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches' post scripts call python3, so the environment's interpreter comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test unit signoff layout layout-png crossed eye tia-ac patterns venv clean

all: test

# Unit tests of the measurements, then every signoff configuration in full.
test: unit signoff

# Python environment for the measurements, tests and plots
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: patterns layout venv
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# The TIA layout from the kit's device generators: build/layout/tia.gds.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl > build/layout/magic.log 2>&1 </dev/null
	test -s build/layout/tia.gds

# The committed picture of the TIA layout, with KLayout's Python module.
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/tia.gds doc/tia_layout.png

# Crossed corners, run once outside CI: each block's short bench and the PRBS7 eye, results in
# build/signoff/corners/ (recorded in doc/corners.md).
crossed: patterns layout venv
	$(SIGNOFF) run -j $(JOBS) corners/crossed.toml

# The PRBS7 eye at typical, with its plot.
eye: patterns venv
	$(SIGNOFF) sim signoff/rxafe.toml eye --corner tt
	$(PYTHON) -m rxmeas.plot_eye build/signoff/rxafe.sim.eye/spec/eye/tt/eye.dat build/eye/eye_tt.png

# The TIA alone with the photodiode at typical: Z_T, R_in, the paper's damping and a fitted one.
tia-ac: venv
	mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../bench/blocks/tia_ac.sp > tia_ac.log
	grep -E '^[a-z_0-9]+ = ' build/blocks/tia_ac.log
	$(PYTHON) -m rxmeas.damping build/blocks/tia_ac.dat

# The pattern includes are committed; this remakes them and fails if they differ.
patterns: venv
	$(PYTHON) bench/make_patterns.py >/dev/null
	git diff --exit-code -- bench/prbs7_1g00.inc bench/prbs7_1g25.inc bench/prbs7_1g00_levels.inc

clean:
	rm -rf build
