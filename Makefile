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

.PHONY: all test unit signoff layout layout-png $(addprefix layout-,$(LAYOUTS)) crossed eye tia-ac model patterns venv clean los-mismatch los-thresholds light-on \
	plots plot-eye plot-ac plot-rate plot-los plot-noise plot-offset plot-startup plot-levels overload \
	overload-mismatch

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

# Every drawn block from the kit's device generators: build/layout/BLOCK.gds from layout/BLOCK.tcl,
# each in its own work folder; `make layout-BLOCK` builds one.
LAYOUTS := $(filter-out geom,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(addprefix layout-,$(LAYOUTS))

$(addprefix layout-,$(LAYOUTS)): layout-%:
	rm -rf build/layout/$* build/layout/$*.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 </dev/null
	test -s build/layout/$*.gds

# The committed pictures of the drawn blocks, doc/BLOCK_layout.png, with KLayout's Python module.
layout-png: layout
	@set -e; for block in $(LAYOUTS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png; done

# Crossed corners, run once outside CI: each block's short bench and the PRBS7 eye, results in
# build/signoff/corners/ (recorded in doc/corners.md).
crossed: patterns layout venv
	$(SIGNOFF) run -j $(JOBS) corners/crossed.toml

# The nominal PRBS7 eye at typical, with its plot; the mismatch samples of the eye's own rows are
# left to make test.
eye: patterns layout venv
	$(SIGNOFF) sim signoff/rxafe.toml eye --corner tt --samples 0 --out build/eye/run
	$(PYTHON) -m rxmeas.plot_eye build/eye/run/spec/eye/tt/eye.dat build/eye/eye_tt.png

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
RUN_RATE = $(SIM) rate_ac --corner $(LOCKED) --samples 0 --out build/plots/rate -j $(PLOT_JOBS)
RUN_LOS = $(SIM) los_block --corner $(LOCKED) --samples 0 --out build/plots/los -j $(PLOT_JOBS)
RUN_NOISE = $(SIM) noise --corner $(LOCKED) --samples 0 --out build/plots/noise -j $(PLOT_JOBS)
RUN_OFFSET = $(SIM) offset --corner tt --samples 30 --out build/plots/offset -j $(PLOT_JOBS)
RUN_STARTUP = $(SIM) startup --corner tt --samples 0 --out build/plots/startup -j 1
RUN_SMALL1 = $(LEVELS) --at ilow=9.5u --at ihigh=10.5u --out build/plots/eye_1uapp -j 1
RUN_SMALL3 = $(LEVELS) --at ilow=8.5u --at ihigh=11.5u --out build/plots/eye_3uapp -j 1

plots: plot-eye plot-ac plot-rate plot-los plot-noise plot-offset plot-startup plot-levels

plot-eye: patterns layout venv
	$(RUN_EYE)
	$(DRAW) eye doc/eye_1g.png --run build/plots/eye --command "$(RUN_EYE)"

plot-ac: layout venv
	$(RUN_AC)
	$(DRAW) ac doc/zt_corners.png --run build/plots/ac --command "$(RUN_AC)"

plot-rate: layout venv
	$(RUN_RATE)
	$(DRAW) rate doc/zt_rate.png --run build/plots/rate --command "$(RUN_RATE)"

plot-los: venv
	$(RUN_LOS)
	$(DRAW) los doc/los_hysteresis.png --run build/plots/los --command "$(RUN_LOS)"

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

# The input range at every locked corner under fixed-seed mismatch samples, outside CI: the sweep at
# each corner with its samples and the nominal run (a sample's own offset takes part of the offset
# loop's correction range), and the noise bench at the same corners for the sensitivity,
# 2 * 7.03 * irn. Every run is recorded, failures too; doc/input_range.md gets the table of each
# corner, its overload, sensitivity and input range, 20*log10(overload / sensitivity). The amplitudes
# are 260 uA pp, over 34 dB above the sensitivity at every locked corner (198-258 uA pp for 34 dB), and
# two above it towards the 40 dB aimed at tt; the 20 uA pp point under mismatch is the function rows'
# in CI. Cost with the defaults: 4 corners x (3 samples + nominal) x 3 amplitudes = 48 eye runs of
# 5-9 CPU min on the four drawn blocks, some 6 CPU hours, about 1 h on 6 cores; the noise runs take
# minutes. OVERLOAD_CORNERS, OVERLOAD_MISMATCH_AMPLITUDES and OVERLOAD_SAMPLES change it.
OVERLOAD_CORNERS ?= $(LOCKED)
OVERLOAD_MISMATCH_AMPLITUDES ?= 260u,350u,450u
OVERLOAD_SAMPLES ?= 3
comma := ,
overload_corners = $(subst $(comma), ,$(OVERLOAD_CORNERS))
RUN_OVERLOAD_NOISE = $(SIM) noise --corner $(OVERLOAD_CORNERS) --samples 0 --out build/overload_mismatch/noise \
	-j $(PLOT_JOBS)
run_overload_corner = $(SIGNOFF) sim sweeps/levels.toml eye_levels --corner $(1) --samples $(OVERLOAD_SAMPLES) \
	--at ilow=0 --at ihigh=$(OVERLOAD_MISMATCH_AMPLITUDES) --out build/overload_mismatch/$(1) -j $(PLOT_JOBS)

overload-mismatch: patterns layout venv
	$(RUN_OVERLOAD_NOISE) || echo "overload-mismatch: the noise bench failed somewhere, see doc/input_range.md"
	$(foreach corner,$(overload_corners),$(call run_overload_corner,$(corner)) \
		|| echo "overload-mismatch: some runs at $(corner) failed, see doc/input_range.md";)
	$(DRAW) overload-mismatch doc/input_range.md --corners $(OVERLOAD_CORNERS) \
		--noise build/overload_mismatch/noise --noise-command "$(RUN_OVERLOAD_NOISE)" \
		$(foreach corner,$(overload_corners),--run build/overload_mismatch/$(corner) \
		--command "$(call run_overload_corner,$(corner))")

# The real-number model's parameters at one corner, from the model bench of signoff/rxafe.toml:
# build/model/rxafe_params_$(CORNER).svh, to include beside model/rxafe.sv in a chip simulation.
CORNER ?= tt
model: patterns layout venv
	$(SIGNOFF) sim signoff/rxafe.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/rxafe_params.svh build/model/rxafe_params_$(CORNER).svh
	@echo "model: build/model/rxafe_params_$(CORNER).svh"

# The chain's 1.2 and 5 uA pp LOS decks under three fixed-seed mismatch samples at the corners of the
# lowest and highest gain to LA2, outside CI; doc/los_mismatch.md records every sample, failures too.
RUN_LOS_ASSERT = $(SIM) los_assert --corner ss_cold,ff_cold --samples 3 --out build/los_mismatch/assert -j $(PLOT_JOBS)
RUN_LOS_DEASSERT = $(SIM) los_deassert --corner ss_cold,ff_cold --samples 3 --out build/los_mismatch/deassert -j $(PLOT_JOBS)

los-mismatch: patterns layout venv
	$(RUN_LOS_ASSERT) || echo "los-mismatch: some assert samples failed, see doc/los_mismatch.md"
	$(RUN_LOS_DEASSERT) || echo "los-mismatch: some deassert samples failed, see doc/los_mismatch.md"
	$(PYTHON) -m rxmeas.lostable doc/los_mismatch.md --run build/los_mismatch/assert --command "$(RUN_LOS_ASSERT)" \
		--run build/los_mismatch/deassert --command "$(RUN_LOS_DEASSERT)"

# The chain's LOS thresholds at the locked corners from slow amplitude ramps up and down, and the
# chain's noise at N2 at the same corners, outside CI; table in doc/los_thresholds.md, each level with
# and without the noise added in power; about 20 min on 8 cores.
RUN_LOS_THRESHOLDS = $(SIGNOFF) sim sweeps/levels.toml los_ramp --corner $(LOCKED) --samples 0 --at ramp=1,-1 \
	--out build/los_thresholds -j $(THRESHOLD_JOBS)
RUN_LOS_NOISE = $(SIGNOFF) sim sweeps/levels.toml noise_n2 --corner $(LOCKED) --samples 0 \
	--out build/los_thresholds_noise -j $(THRESHOLD_JOBS)
THRESHOLD_JOBS ?= 8

los-thresholds: patterns layout venv
	$(RUN_LOS_THRESHOLDS)
	$(RUN_LOS_NOISE)
	$(PYTHON) -m rxmeas.losthreshold doc/los_thresholds.md --run build/los_thresholds --command "$(RUN_LOS_THRESHOLDS)" \
		--noise-run build/los_thresholds_noise --noise-command "$(RUN_LOS_NOISE)"

# Light returning after dark at typical and at the slowest corner, outside CI: LOS fall time and
# the time until the data are right for good, with their cause, in doc/light_on.md. Each corner is
# one ngspice run of about 2 us of the chain; a failed run is listed as failed.
LIGHT_ON_CORNERS := tt,ss_cold
RUN_LIGHT_ON = $(SIGNOFF) sim sweeps/levels.toml los_light_on --corner $(LIGHT_ON_CORNERS) --samples 0 --out build/light_on -j 2

light-on: patterns layout venv
	$(RUN_LIGHT_ON) || echo "light-on: the run failed somewhere, see doc/light_on.md"
	$(PYTHON) -m rxmeas.lighttable doc/light_on.md --run build/light_on --command "$(RUN_LIGHT_ON)" \
		--corners $(LIGHT_ON_CORNERS)

# The pattern includes are committed; this remakes them and fails if they differ.
patterns: venv
	$(PYTHON) bench/make_patterns.py >/dev/null
	git diff --exit-code -- bench/prbs7_1g00.inc bench/prbs7_1g25.inc bench/prbs7_1g00_levels.inc \
		bench/los_deassert.inc bench/los_assert.inc bench/los_light_off.inc bench/los_light_on.inc \
		bench/rate_toggle.inc \
		bench/prbs7_unit.inc

clean:
	rm -rf build
