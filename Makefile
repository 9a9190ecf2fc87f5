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

.PHONY: all test unit signoff layout layout-png crossed eye tia-ac model patterns venv clean \
	plots plot-eye plot-ac plot-noise plot-offset plot-startup plot-levels overload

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

# DATASHEET CURVES
# Each curve is drawn from its own run in build/plots/, whose command goes into the plot's caption.
PLOT_JOBS ?= 3
LOCKED := tt,ss_hot,ss_cold,ff_cold
SIM := $(SIGNOFF) sim signoff/rxafe.toml
LEVELS := $(SIGNOFF) sim sweeps/levels.toml eye_levels --corner tt --samples 0
DRAW := $(PYTHON) -m rxmeas.plots
RUN_EYE = $(SIM) eye --corner $(LOCKED) --samples 0 --out build/plots/eye -j $(PLOT_JOBS)
RUN_AC = $(SIM) ac --corner $(LOCKED) --samples 0 --out build/plots/ac -j $(PLOT_JOBS)
RUN_NOISE = $(SIM) noise --corner $(LOCKED) --samples 0 --out build/plots/noise -j $(PLOT_JOBS)
RUN_OFFSET = $(SIM) offset --corner tt --samples 30 --out build/plots/offset -j $(PLOT_JOBS)
RUN_STARTUP = $(SIM) startup --corner tt --samples 0 --out build/plots/startup -j 1
RUN_SMALL1 = $(LEVELS) --at ilow=9.5u --at ihigh=10.5u --out build/plots/eye_1uapp -j 1
RUN_SMALL3 = $(LEVELS) --at ilow=8.5u --at ihigh=11.5u --out build/plots/eye_3uapp -j 1

plots: plot-eye plot-ac plot-noise plot-offset plot-startup plot-levels

plot-eye: patterns layout venv
	$(RUN_EYE)
	$(DRAW) eye doc/eye_1g.png --run build/plots/eye --command "$(RUN_EYE)"

plot-ac: layout venv
	$(RUN_AC)
	$(DRAW) ac doc/zt_corners.png --run build/plots/ac --command "$(RUN_AC)"

plot-noise: layout venv
	$(RUN_NOISE)
	$(DRAW) noise doc/noise_density.png --run build/plots/noise --command "$(RUN_NOISE)"

plot-offset: layout venv
	$(RUN_OFFSET)
	$(DRAW) offset doc/offset_samples.png --run build/plots/offset --command "$(RUN_OFFSET)"

plot-startup: layout venv
	$(RUN_STARTUP)
	$(DRAW) startup doc/startup.png --run build/plots/startup --command "$(RUN_STARTUP)"

plot-levels: patterns layout venv
	$(RUN_SMALL1)
	$(RUN_SMALL3)
	$(DRAW) levels doc/eye_small.png --run build/plots/eye_1uapp --label "1 uA pp" \
		--command "$(RUN_SMALL1)" --run build/plots/eye_3uapp --label "3 uA pp" --command "$(RUN_SMALL3)"

# The largest PRBS7 amplitude at 1 Gb/s that the chain takes at tt, outside CI; the table in
# doc/input_range.md records every amplitude, failures too, so a failing point does not stop it.
OVERLOAD_AMPLITUDES ?= 20u,50u,80u,90u,100u,110u,120u,140u,160u,180u,200u,220u,240u,250u,260u,270u,280u,290u,300u,500u,1000u
RUN_OVERLOAD = $(LEVELS) --at ilow=0 --at ihigh=$(OVERLOAD_AMPLITUDES) --out build/overload -j $(PLOT_JOBS)

overload: patterns layout venv
	$(RUN_OVERLOAD) || echo "overload: some amplitudes failed, see doc/input_range.md"
	$(DRAW) overload doc/input_range.md --run build/overload --command "$(RUN_OVERLOAD)"

# The real-number model's parameters at one corner, from the model bench of signoff/rxafe.toml:
# build/model/rxafe_params_$(CORNER).svh, to include beside model/rxafe.sv in a chip simulation.
CORNER ?= tt
model: patterns layout venv
	$(SIGNOFF) sim signoff/rxafe.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/rxafe_params.svh build/model/rxafe_params_$(CORNER).svh
	@echo "model: build/model/rxafe_params_$(CORNER).svh"

# The pattern includes are committed; this remakes them and fails if they differ.
patterns: venv
	$(PYTHON) bench/make_patterns.py >/dev/null
	git diff --exit-code -- bench/prbs7_1g00.inc bench/prbs7_1g25.inc bench/prbs7_1g00_levels.inc

clean:
	rm -rf build
