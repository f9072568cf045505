# kunslicer build targets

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

.PHONY: all cosim lint-rtl test-rtl clean-rtl test test-py system stimulus headroom crossings

all: cosim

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
	$(BUILD)/venv/bin/pip install --quiet --disable-pip-version-check pytest

test-py: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: test-py test-rtl

# The main job: calibration and PRBS-7 at the typical corner
system: cosim
	$(SIGNOFF) sim $(CONFIG) system --corner typ -j $(JOBS)

# Crossings of the corners, outside CI
CROSSINGS  := bench/crossings.toml
CROSSING_CORNERS := ff_hot_low fs_hot_low sf_hot_low ss_cold_high ff_highres ss_lowres_cold tt_vcm_low tt_vcm_high
HEADROOM_RUNS := $(BUILD)/signoff/kunslicer-crossings.sim.headroom/spec/headroom

# VDS against VDSAT at codes 0, 31 and 63, every corner and crossing; fails below 50 mV
headroom:
	$(SIGNOFF) sim $(CROSSINGS) headroom --samples 0 -j $(JOBS)
	python3 bench/headroom.py $(CROSSINGS) $(HEADROOM_RUNS)

# delay without mismatch, as its row; trim and the system bench with 2 mismatch samples.
# A mismatch sample of the delay bench runs untrimmed, and its offset can beat the 5 mV drive.
crossings: cosim
	for corner in $(CROSSING_CORNERS); do \
		$(SIGNOFF) sim $(CROSSINGS) delay --corner $$corner --samples 0 -j $(JOBS) || exit 1; \
		$(SIGNOFF) sim $(CROSSINGS) trim --corner $$corner --samples 2 -j $(JOBS) || exit 1; \
		$(SIGNOFF) sim $(CROSSINGS) system --corner $$corner --samples 2 -j $(JOBS) || exit 1; \
	done
