SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff crossed eye tia-ac patterns clean

all: test

# Unit tests of the measurements, then every signoff configuration in full.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: patterns
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Crossed corners, run once outside CI: each block's short bench and the PRBS7 eye, results in
# build/signoff/corners/ (recorded in Corners).
crossed: patterns
	$(SIGNOFF) run -j $(JOBS) corners/crossed.toml

# The PRBS7 eye at typical, with its plot.
eye: patterns
	$(SIGNOFF) sim signoff/rxafe.toml eye --corner tt
	$(PYTHON) -m rxmeas.plot_eye build/signoff/rxafe.sim.eye/spec/eye/tt/eye.dat build/eye/eye_tt.png

# The TIA alone with the photodiode at typical: Z_T, R_in, the paper's damping and a fitted one.
tia-ac:
	mkdir -p build/blocks
	cd build/blocks && ngspice -b ../../bench/blocks/tia_ac.sp > tia_ac.log
	grep -E '^[a-z_0-9]+ = ' build/blocks/tia_ac.log
	$(PYTHON) -m rxmeas.damping build/blocks/tia_ac.dat

# The pattern includes are committed; this remakes them and fails if they differ.
patterns:
	$(PYTHON) bench/make_patterns.py >/dev/null
	git diff --exit-code -- bench/prbs7_1g00.inc bench/prbs7_1g25.inc

clean:
	rm -rf build
