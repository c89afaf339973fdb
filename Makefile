# Hoysar build

CONFIG := signoff/hoysar.toml
CORNER := tt_27C_1v80
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/sar_logic.sv rtl/sar_logic_cosim.sv
PYTHON := python3
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

.PHONY: all setup cosim cdac layout layout-plot test converter tolerance sampler stress cdac-step comparator clock-phases signoff clean
.PHONY: mismatch crossings plots plot-runs logic flow model agreement transition

all: cosim cdac layout

cosim: $(COSIM_DIR)/sar_logic.so

# Verilate the logic for d_cosim
# vlnggen names its library after the first .v source, so with .sv sources it
# writes .so, which is renamed here. It exits with status 0 even when a step
# fails, so the rename is what stops make on a failed build.
$(COSIM_DIR)/sar_logic.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_logic_cosim $(abspath $(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@

# Type out the capacitor array and compare it with the committed netlist
cdac:
	mkdir -p build/cdac
	$(PYTHON) circuit/gen_cdac.py build/cdac/cdac.sp
	diff -q build/cdac/cdac.sp circuit/cdac.sp

# Draw the switch, every time: the script takes under a second
layout:
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/bootstrap_switch.py $(LAYOUT_DIR)/bootstrap_switch.gds

# Plot of the drawn switch for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/bootstrap_switch.gds doc/bootstrap_switch_layout.png

# Python packages that the measurements import
setup: build/setup.stamp

build/setup.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	mkdir -p build
	touch $@

# Measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# One bench at one corner, no mismatch samples
# The converter prints each code as it comes out, then the code error table.
converter: setup cosim layout
	$(PYTHON) benches/follow.py build/signoff/converter --expect "17 conversions, about 6 minutes on one core" -- \
		signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --out build/signoff/converter
	cat build/signoff/converter/spec/converter/$(CORNER)/post.log

# The converter's tolerance check, eight runs of two conversions side by side
tolerance: setup cosim layout
	$(PYTHON) benches/follow.py build/signoff/tolerance --expect "eight runs of 3 conversions at two tolerances, about 8 minutes on four cores" -- \
		signoff sim $(CONFIG) tolerance --corner tt_27C_1v80 --samples 0 -j 4 --out build/signoff/tolerance

sampler: setup
sampler stress: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Model benches: block parameters at the corner, then the model's draws or its agreement,
# and the transition levels about mid-scale on transistors
model agreement transition: setup cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Block benches
cdac-step comparator clock-phases: layout
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) --samples 0

# Logic bench around the model, on the RTL and on its gate netlist
logic:
	$(PYTHON) benches/logic.py build/logic

# Logic through the stock OpenROAD flow, timed at the slow and fast Liberty
flow:
	flow/run.sh build/flow

# Mismatch and crossing runs, outside CI
# Two simulations run at a time. A failed run, a missed row or a missing figure fails
# the target, but only after every run and the summary, so the record is whole.
SAMPLES := 30
JOBS := 2
MISMATCH_DIR := build/mismatch
CROSSINGS_DIR := build/crossings
CROSSINGS := ss_85C_1v71,ff_n40C_1v89,ff_85C_1v71,ff_27C_1v80_rc_high,ss_27C_1v80_rc_low
COMPARATOR_FIGURES := offset_0v9_mv,offset_1v35_mv,offset_shift_mv,offset_drift_mv,kick_cm_0v9_mv,kick_diff_0v9_mv,kick_diff_0v9_lsb,kick_diff_peak_0v9_mv,kick_cm_1v35_mv,kick_diff_1v35_mv,kick_diff_1v35_lsb,kick_diff_peak_1v35_mv,kick_diff_far_mv
CONVERTER_FIGURES := code_error_lsb,lsb_mv,offset_codes,power_uw
RUN_COMMIT = $(shell git rev-parse --short HEAD)$(shell git status --porcelain -- circuit benches signoff | grep -q . && echo +changes)

mismatch crossings: SHELL := /bin/bash

mismatch: setup cosim
	signoff validate benches/mismatch.toml
	mkdir -p $(MISMATCH_DIR)
	set -o pipefail; status=0; \
	signoff sim benches/mismatch.toml comparator --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_DIR)/comparator | tee $(MISMATCH_DIR)/comparator.log || status=1; \
	signoff sim benches/mismatch.toml converter --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		--out $(MISMATCH_DIR)/converter | tee $(MISMATCH_DIR)/converter.log || status=1; \
	$(PYTHON) benches/distribution.py --corner $(CORNER) --samples $(SAMPLES) --commit "$(RUN_COMMIT)" \
		--out $(MISMATCH_DIR)/summary.json \
		--bench $(MISMATCH_DIR)/comparator/spec/comparator $(COMPARATOR_FIGURES) \
		--bench $(MISMATCH_DIR)/converter/spec/converter $(CONVERTER_FIGURES) || status=1; \
	exit $$status

crossings: setup cosim
	signoff validate benches/crossings.toml
	mkdir -p $(dir $(CROSSINGS_DIR))
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml stress cdac_step comparator clock_phases converter \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(CROSSINGS_DIR) | tee $(CROSSINGS_DIR).log || status=1; \
	$(PYTHON) benches/crossings_table.py --spec $(CROSSINGS_DIR)/spec --corners $(CROSSINGS) \
		--commit "$(RUN_COMMIT)" --out $(CROSSINGS_DIR)/summary.json \
		--bench stress peak_v --bench cdac_step msb_error_mv --bench clock_phases nonoverlap_ns \
		--bench comparator decision_errors,decision_ns,decision_ns_range_low,decision_ns_below_range,decision_2uv_ns,$(COMPARATOR_FIGURES) \
		--bench converter code_error_lsb,lsb_mv,power_uw || status=1; \
	exit $$status

# Datasheet plots from run folders
# plot-runs makes the stress and sampler runs that the committed plots come from. The model's
# plots are made only when MODEL_RUN names a run folder of the model bench.
PLOT_RUNS := build/plots
STRESS_RUN := $(PLOT_RUNS)/stress/spec/stress/ss_n40C_1v71_temp_-40_vdd_1.89
SAMPLER_RUN := $(PLOT_RUNS)/sampler/spec/sampler/tt_27C_1v80
MODEL_RUN :=
STRESS_NAME := extracted, ss_n40C_1v71, 1.89 V, -40 C, vcm 1.00 V
SAMPLER_NAME := extracted switch, tt_27C_1v80
MODEL_NAME := tt_27C_1v80
PLOTS_DIR := doc

plot-runs: setup layout
	signoff sim $(CONFIG) stress --corner ss_n40C_1v71 --samples 0 -j $(JOBS) --out $(PLOT_RUNS)/stress
	signoff sim $(CONFIG) sampler --corner tt_27C_1v80 --samples 0 -j $(JOBS) --out $(PLOT_RUNS)/sampler

plots: build/plots-setup.stamp
	$(PYTHON) doc/plots.py --out $(PLOTS_DIR) --stress $(STRESS_RUN) --name "stress=$(STRESS_NAME)" \
		--sampler $(SAMPLER_RUN) --name "sampler=$(SAMPLER_NAME)" \
		$(if $(MODEL_RUN),--model $(MODEL_RUN) --name "model=$(MODEL_NAME)")
	$(if $(MODEL_RUN),,@echo "MODEL_RUN is not set, so the model's spectrum and linearity are not plotted")

build/plots-setup.stamp: build/setup.stamp
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# Whole sign-off
signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf $(COSIM_DIR) build/cdac build/setup.stamp build/plots-setup.stamp $(LAYOUT_DIR) build/logic build/flow
