# kunslicer build targets

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c

BUILD      := build
RTL_BUILD  := $(BUILD)/rtl

NGSPICE    := ngspice
VERILATOR  := verilator

CAL_RTL    := rtl/kunslicer_cal.sv
COSIM_TOP  := rtl/kunslicer_cal_cosim.v
COSIM_LIB  := $(RTL_BUILD)/kunslicer_cal_cosim.so
CAL_TB     := tb/kunslicer_cal_tb.sv
CAL_TB_DIR := $(RTL_BUILD)/tb
CAL_TB_BIN := $(CAL_TB_DIR)/Vkunslicer_cal_tb

.PHONY: all cosim lint-rtl test-rtl clean-rtl test test-py system stimulus layout layout-png rulecheck doubled-loads \
	headroom crossings flow model-params cascode-note model-records plots startup-system system-reference \
	trim-reference

all: cosim layout

# d_cosim library
# vlnggen works in the current directory and names the library after the first .v file.
# It exits 0 even when Verilator fails, so the library itself is checked afterwards.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_TOP) $(CAL_RTL)
	rm -rf $(RTL_BUILD)/kunslicer_cal_cosim_obj_dir $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && $(NGSPICE) vlnggen -- --top-module kunslicer_cal_cosim $(abspath $(COSIM_TOP) $(CAL_RTL))
	test -f $@

# Calibration logic checks
lint-rtl:
	$(VERILATOR) --lint-only -Wall --top-module kunslicer_cal_cosim $(COSIM_TOP) $(CAL_RTL)

$(CAL_TB_BIN): $(CAL_RTL) $(CAL_TB)
	rm -rf $(CAL_TB_DIR)
	mkdir -p $(CAL_TB_DIR)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps --top-module kunslicer_cal_tb \
		-Mdir $(CAL_TB_DIR) $(CAL_RTL) $(CAL_TB)

test-rtl: lint-rtl $(CAL_TB_BIN)
	$(CAL_TB_BIN) +verilator+quiet

clean-rtl:
	rm -rf $(RTL_BUILD)

# Benches and tests
PYTHON     := $(BUILD)/venv/bin/python
SIGNOFF    := signoff
CONFIG     := signoff/kunslicer.toml
JOBS       := $(shell nproc)

stimulus:
	python3 bench/stimulus.py

$(PYTHON):
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet --disable-pip-version-check pytest klayout

test-py: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: test-py test-rtl

# The main job: calibration and PRBS-7 at the typical corner
system: cosim layout
	$(SIGNOFF) sim $(CONFIG) system --corner typ -j $(JOBS)

# The system bench after a bias start-up at slow_cold, beside the same run from an operating point
startup-system: cosim layout
	$(SIGNOFF) sim $(CONFIG) system system_startup --corner slow_cold --samples 0 -j 2

# Layout of the preamplifier and latch
KLAYOUT      := klayout
LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_CELLS := kunslicer_preamp kunslicer_latch
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
PDK_KLAYOUT   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/kunslicer_layout.py netlist/kunslicer_preamp.spice netlist/kunslicer_latch.spice
	mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(PDK_KLAYOUT) $(KLAYOUT) -zz -r layout/kunslicer_layout.py

# the committed pictures in doc/
layout-png: layout
	cp $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.png) doc/

# the kit's LU.b and wide-metal spacing rules, measured by our own script
rulecheck: layout $(PYTHON)
	$(PYTHON) layout/rulecheck.py $(LAYOUT_GDS)

# Delay margin for layout: every wire load doubled, slow corners
doubled-loads:
	bench/doubled_loads.sh

# Crossings of the corners, outside CI
CROSSINGS  := bench/crossings.toml
CROSSING_CORNERS := ff_hot_low fs_hot_low sf_hot_low ss_cold_high ff_highres ss_lowres_cold tt_vcm_low tt_vcm_high
HEADROOM_RUNS := $(BUILD)/signoff/kunslicer-crossings.sim.headroom/spec/headroom

# VDS against VDSAT at codes 0, 31 and 63, every corner and crossing; fails below 50 mV.
# It probes the devices by name, so it runs on the schematic (wiring leaves the DC point alone).
headroom:
	$(SIGNOFF) sim $(CROSSINGS) headroom --samples 0 --schematic -j $(JOBS)
	python3 bench/headroom.py $(CROSSINGS) $(HEADROOM_RUNS)

# delay without mismatch, as its row; trim and the system bench with 2 mismatch samples.
# A mismatch sample of the delay bench runs untrimmed, and its offset can beat the 5 mV drive.
# SIM_FLAGS=--schematic runs them before the drawn blocks are final.
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSING_CORNERS))
CROSSING_LOGS := $(BUILD)/crossings

crossings: cosim layout
	mkdir -p $(CROSSING_LOGS)
	$(SIGNOFF) sim $(CROSSINGS) delay --corner $(CROSSING_LIST) --samples 0 $(SIM_FLAGS) -j $(JOBS) \
		--out $(CROSSING_LOGS)/delay 2>&1 | tee $(CROSSING_LOGS)/delay.log
	$(SIGNOFF) sim $(CROSSINGS) trim --corner $(CROSSING_LIST) --samples 2 $(SIM_FLAGS) -j $(JOBS) \
		--out $(CROSSING_LOGS)/trim 2>&1 | tee $(CROSSING_LOGS)/trim.log
	$(SIGNOFF) sim $(CROSSINGS) system --corner $(CROSSING_LIST) --samples 2 $(SIM_FLAGS) -j $(JOBS) \
		--out $(CROSSING_LOGS)/system 2>&1 | tee $(CROSSING_LOGS)/system.log

# The system bench against its tight deck (gear, reltol 1e-4, trtol 1), outside CI.
# signoff sim exits 1 while the hysteresis row is open at slow_cold, so its status is left to
# the script, which fails on any run without figures. Old runs are removed first, so that a
# signoff that stops early leaves nothing to compare.
REFERENCE         := $(BUILD)/system-reference
REFERENCE_CORNERS := typ,slow_cold,slow_hot,fast_cold,slow_hot_lowres
REFERENCE_SAMPLES := 2

system-reference: cosim layout
	mkdir -p $(REFERENCE)
	for bench in system system_tight; do \
		rm -rf $(REFERENCE)/$$bench; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(REFERENCE_CORNERS) --samples $(REFERENCE_SAMPLES) \
			-j $(JOBS) --out $(REFERENCE)/$$bench 2>&1 | tee $(REFERENCE)/$$bench.log || true; \
	done
	python3 bench/system_reference.py $(REFERENCE)/system/spec/system $(REFERENCE)/system_tight/spec/system_tight \
		--corners $(REFERENCE_CORNERS) --samples $(REFERENCE_SAMPLES)

# Trim bench against its tight deck at every corner, outside CI.
# Each corner runs the two benches one after the other, so that their CPU times compare.
TRIM_CORNERS   := typ slow_cold slow_hot fast_cold slow_hot_lowres
TRIM_REFERENCE := $(BUILD)/trim-reference
TRIM_JOBS      := 2

trim-reference: layout
	rm -rf $(TRIM_REFERENCE)
	set -e; for corner in $(TRIM_CORNERS); do \
		for bench in trim trim_tight; do \
			mkdir -p $(TRIM_REFERENCE)/$$bench; \
			/usr/bin/time -v -o $(TRIM_REFERENCE)/$$bench/$$corner.time \
				$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 2 -j $(TRIM_JOBS) \
				--out $(TRIM_REFERENCE)/$$bench/$$corner 2>&1 | tee $(TRIM_REFERENCE)/$$bench/$$corner.log; \
		done; \
	done
	python3 bench/trim_reference.py $(TRIM_REFERENCE) --corners $(subst $(space),$(comma),$(TRIM_CORNERS)) \
		--samples 1,2 | tee $(TRIM_REFERENCE)/comparison.txt

# Calibration logic through OpenROAD, timed at the slow and fast corners
flow:
	flow/run.sh

# Model parameter sets for users, from the model bench at every corner.
# Each file names the commit and the command that made it; commit them with that commit's
# netlists and layout script.
MODEL_CORNERS := typ slow_cold slow_hot fast_cold slow_hot_lowres
MODEL_RUNS    := $(BUILD)/signoff/kunslicer.sim.model/spec/model

model-params: cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(JOBS)
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist layout bench model rtl || echo -dirty); \
	set -e; for corner in $(MODEL_CORNERS); do \
		source=$(MODEL_RUNS)/$$corner/kunslicer_$$corner.params; \
		test -s $$source; \
		sed "2s|.*|# made by bench/model/model_bench.py, \`make model-params\` on commit $$commit|" \
			$$source > model/params/$$corner.params; \
	done

# Cascode against plain pairs on the schematic, the figures of the design note
cascode-note:
	bench/cascode/compare.sh

# Long records on the model, at every corner's committed parameter set (doc/model_records.rst)
# The offsets are drawn with the largest untrimmed offset sigma of the trim bench so far.
RECORD_COUNT     := 1000
RECORD_SIGMA_MV  := 4.3
RECORDS          := $(BUILD)/records

model-records:
	mkdir -p $(RECORDS)
	iverilog -g2012 -o $(RECORDS)/records.vvp model/kunslicer_model.sv rtl/kunslicer_cal.sv bench/model/records_tb.sv
	set -e; for corner in $(MODEL_CORNERS); do \
		vvp -n $(RECORDS)/records.vvp +kunslicer_params=model/params/$$corner.params +record=transfer \
			| grep -v 'finish called' > $(RECORDS)/$$corner.transfer.csv; \
		vvp -n $(RECORDS)/records.vvp +kunslicer_params=model/params/$$corner.params +record=calibration \
			+count=$(RECORD_COUNT) +sigma_mv=$(RECORD_SIGMA_MV) +kunslicer_seed=1 +draw_seed=7 \
			| grep -v 'finish called' > $(RECORDS)/$$corner.calibration.csv; \
		echo "$$corner: $$(tail -n 1 $(RECORDS)/$$corner.calibration.csv)"; \
	done

# The datasheet's plots, from the last make model-params and make model-records
PLOT_PYTHON := $(BUILD)/plots-venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv $(BUILD)/plots-venv
	$(BUILD)/plots-venv/bin/pip install --quiet --disable-pip-version-check matplotlib

plots: $(PLOT_PYTHON)
	test -d $(MODEL_RUNS) || { echo "plots: run make model-params first" >&2; exit 1; }
	test -d $(RECORDS) || { echo "plots: run make model-records first" >&2; exit 1; }
	$(PLOT_PYTHON) doc/plots.py $(MODEL_RUNS) $(RECORDS)
