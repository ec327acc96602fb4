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
	@echo "demo: drawing the generator's three leaves, which every bench simulates extracted"
	@$(MAKE) --no-print-directory gds
	@echo "demo: whole circuit at tt, calibration and then a 20 kHz tone at the bottom and the top of the span"
	@$(SIGNOFF) sim $(CONFIG) whole --corner tt
	@echo "demo: calibration at tt, nominal die, trim words and branch balance"
	@$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0
	@echo "demo: done, run folders under build/signoff"

pytest: setup
	$(PYTHON) -m pytest

signoff: setup cosim gds model
	$(SIGNOFF) run signoff/expcore.toml
	$(SIGNOFF) run signoff/expdiv.toml
	$(SIGNOFF) run signoff/expctl.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build spec

# Datasheet plots, each from fresh runs under build/plots. The gain plot
# comes last because the model bench is not merged yet and fails.
plots: setup cosim layout-plot plot-response plot-psrr plot-calibration area plot-gain

# gainlin over the 16 mismatch seeds at tt, recorded in doc/seeds.md
seeds: setup cosim
	$(PYTHON) scripts/seeds.py

# each block's shortest bench at the crossings, recorded in doc/crossings.md
crossings: setup cosim
	$(PYTHON) scripts/crossings.py

# Generator leaves, each drawn by its own klayout.db script
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: gds layout-plot

LEAVES := expcore expdiv expctl

gds:
	$(foreach leaf,$(LEAVES),$(LAYOUT_PYTHON) layout/$(leaf).py &&) true

layout-plot: gds
	$(PYTHON) scripts/plot_layout.py $(foreach leaf,$(LEAVES),build/gds/$(leaf).gds) doc/generator_layout.png

# SAR logic: the Verilator testbench, the reset test and the block through the flow
.PHONY: sar

sar:
	$(SIGNOFF) sim $(CONFIG) sar_tb --corner tt
	$(SIGNOFF) sim $(CONFIG) sar_reset --corner tt
	$(SIGNOFF) sim $(CONFIG) sar_flow --corner tt

# Datasheet plots and the area estimate
PLOTS := build/plots
CORNERS := tt,ss_cold,ff_hot
VIEW := schematic, generator extracted

.PHONY: plot-gain plot-response plot-psrr plot-calibration area

# Each view has its own output folder, since --schematic writes to the
# same default folder as the extracted run.
plot-gain: setup cosim gds model
	$(SIGNOFF) sim $(CONFIG) gainlin --corner $(CORNERS) -j 2 --out $(PLOTS)/gainlin_extracted
	$(SIGNOFF) sim $(CONFIG) gainlin --corner $(CORNERS) -j 2 --schematic --out $(PLOTS)/gainlin_schematic
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) -j 2 --out $(PLOTS)/model
	$(PYTHON) scripts/plot_gain.py doc/gain_vs_control.png \
		$(foreach c,tt ss_cold ff_hot,--schematic $(c)=$(PLOTS)/gainlin_schematic/spec/gainlin/$(c)/sweep.txt \
		--extracted $(c)=$(PLOTS)/gainlin_extracted/spec/gainlin/$(c)/sweep.txt \
		--model $(c)=$(PLOTS)/model/spec/model/$(c)/curves.txt) \
		--label "schematic: signoff sim $(CONFIG) gainlin --corner $(CORNERS) --schematic" \
		--label "extracted (expctl, expcore and expdiv extracted, the rest schematic): signoff sim $(CONFIG) gainlin --corner $(CORNERS)" \
		--label "model: signoff sim $(CONFIG) model --corner $(CORNERS)"

plot-response: setup gds
	$(SIGNOFF) sim $(CONFIG) bandwidth --corner tt --out $(PLOTS)/bandwidth
	$(PYTHON) scripts/plot_response.py $(PLOTS)/bandwidth/spec/bandwidth/tt/response_top.txt \
		$(PLOTS)/bandwidth/spec/bandwidth/tt/response_bottom.txt doc/gain_vs_frequency.png \
		--label "$(VIEW): signoff sim $(CONFIG) bandwidth --corner tt"

# The seeds' folders are tt_sample_N; the nominal die needs its own run.
plot-psrr: setup gds
	$(SIGNOFF) sim $(CONFIG) psrr --corner tt --samples 16 -j 2 --out $(PLOTS)/psrr
	$(SIGNOFF) sim $(CONFIG) psrr --corner tt --samples 0 --out $(PLOTS)/psrr_nominal
	$(PYTHON) scripts/plot_psrr.py $(PLOTS)/psrr/spec/psrr/tt_sample_*/psrr_curve.txt doc/psrr_vs_frequency.png \
		--nominal $(PLOTS)/psrr_nominal/spec/psrr/tt/psrr_curve.txt \
		--label "$(VIEW): signoff sim $(CONFIG) psrr --corner tt --samples 16, and --samples 0 for the nominal die"

plot-calibration: setup cosim gds
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0 --out $(PLOTS)/calibrate
	$(PYTHON) scripts/plot_calibration.py $(PLOTS)/calibrate/spec/calibrate/tt/calibrate_wave.txt \
		doc/calibration.png --label "$(VIEW): signoff sim $(CONFIG) calibrate --corner tt --samples 0"

area:
	$(PYTHON) scripts/area_estimate.py

# Verilog-A model of the gain path, compiled for any x86-64 host
.PHONY: model

model: build/oroagc.osdi

build/oroagc.osdi: model/oroagc.va
	mkdir -p build
	openvaf --target_cpu generic -o $@ model/oroagc.va
