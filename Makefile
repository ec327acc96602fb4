# oroagc build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/oroagc.toml

.PHONY: setup cosim demo test pytest signoff plots clean seeds crossings

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cosim: build/sar_cosim.so

# vlnggen names the library after its first source ending in .v and passes
# over .sv names, so the wrapper is linked in under a .v name. ngspice exits
# with 0 even when Verilator fails, so the rule checks for the library itself.
build/sar_cosim.so: rtl/sar.sv rtl/sar_cosim.sv
	mkdir -p build
	rm -f $@
	ln -sf ../rtl/sar_cosim.sv build/sar_cosim.v
	cd build && ngspice -- vlnggen --top-module sar_cosim sar_cosim.v ../rtl/sar.sv
	test -f $@

# The whole circuit at the typical corner: calibration, then the tone at both
# ends of the control span, then the calibration figures. signoff prints its
# figures only at the end of each run, so each step is announced first.
demo:
	@echo "demo: installing the Python requirements"
	@$(MAKE) --no-print-directory setup
	@echo "demo: building the SAR's co-simulation library"
	@$(MAKE) --no-print-directory cosim
	@echo "demo: whole circuit at tt, calibration and then a 20 kHz tone at the bottom and the top of the span"
	@$(SIGNOFF) sim $(CONFIG) whole --corner tt
	@echo "demo: calibration at tt, nominal die, trim words and branch balance"
	@$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0
	@echo "demo: done, run folders under build/signoff"

pytest: setup
	$(PYTHON) -m pytest

signoff: setup cosim gds
	$(SIGNOFF) run signoff/expcore.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build spec

# Gain curve of the typical corner, from a fresh gainlin run on the schematic
plots: setup cosim
	$(SIGNOFF) sim $(CONFIG) gainlin --corner tt
	$(PYTHON) scripts/plot_gain.py build/signoff/oroagc.sim.gainlin/spec/gainlin/tt/sweep.txt \
		doc/gain_vs_control.png --label "schematic, tt, signoff sim signoff/oroagc.toml gainlin --corner tt"

# gainlin over the 16 mismatch seeds at tt, recorded in doc/seeds.md
seeds: setup cosim
	$(PYTHON) scripts/seeds.py

# each block's shortest bench at the crossings, recorded in doc/crossings.md
crossings: setup cosim
	$(PYTHON) scripts/crossings.py

# Generator core layout, drawn by klayout.db
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: gds layout-plot

gds:
	$(LAYOUT_PYTHON) layout/expcore.py

layout-plot: gds
	$(PYTHON) scripts/plot_layout.py build/gds/expcore.gds doc/expcore_layout.png

# Verilog-A model of the gain path, compiled for any x86-64 host
.PHONY: model

model: build/oroagc.osdi

build/oroagc.osdi: model/oroagc.va
	mkdir -p build
	openvaf --target_cpu generic -o $@ model/oroagc.va
