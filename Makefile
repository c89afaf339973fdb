# Hoysar build

CONFIG := signoff/hoysar.toml
CORNER := tt_27C_1v80
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/sar_logic.sv rtl/sar_logic_cosim.sv
PYTHON := python3
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

.PHONY: all setup cosim cdac layout layout-plot test converter sampler stress cdac-step comparator clock-phases signoff clean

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
converter: setup cosim layout
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --out build/signoff/converter
	cat build/signoff/converter/spec/converter/$(CORNER)/post.log

sampler: setup
sampler stress: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Block benches
cdac-step comparator clock-phases: layout
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) --samples 0

# Whole sign-off
signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf $(COSIM_DIR) build/cdac build/setup.stamp $(LAYOUT_DIR)
