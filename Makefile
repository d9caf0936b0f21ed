VERILATOR ?= verilator
PYTHON_EXE ?= python3
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

BUILD := build
COSIM_DIR := $(BUILD)/almond_cal_cosim
COSIM_LIB := $(BUILD)/almond_cal_cosim.so
COSIM_SOURCES := rtl/almond_cal_cosim.sv rtl/almond_cal.sv
COSIM_FLAGS := --Mdir $(COSIM_DIR) --prefix Vlng --top-module almond_cal_cosim --CFLAGS -fpic

LAYOUT_GDS := $(BUILD)/gds/almond_preamp2.gds $(BUILD)/gds/almond_replica.gds $(BUILD)/gds/almond_output_stage.gds

.PHONY: all clean crossings datasheet-figures datasheet-runs device flow layout layout-figure merged mismatch model-curves sensitivity test

all: $(COSIM_LIB) layout merged

# We follow the steps of ngspice's vlnggen script here, because it names its
# output only after a .v source and would write it to the working directory.
# The sed lines make the port tables that the d_cosim shim includes.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	$(VERILATOR) $(COSIM_FLAGS) --cc $(COSIM_SOURCES)

	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inouts.h

	$(VERILATOR) $(COSIM_FLAGS) --CFLAGS -I$(NGSPICE_SRC) --cc --build --build-jobs 2 --exe \
		$(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp $(COSIM_SOURCES)
	$(CXX) --shared $(COSIM_DIR)/verilator_shim.o $(COSIM_DIR)/verilated.o \
		$(COSIM_DIR)/verilated_threads.o $(COSIM_DIR)/Vlng__ALL.a -pthread -lpthread -o $@

# KLayout's Python with the kit's PCells
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/almond_layout.py
	$(PYTHON_EXE) layout/almond_layout.py $(BUILD)/gds

# Magic's netlists of the drawn cells with their fingers joined, which the main configuration simulates.
# Each cell is extracted through its own configuration, since the main one names the joined netlist.
DRAWN := almond_preamp2 almond_replica almond_output_stage
merged: $(LAYOUT_GDS)
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice --schematic circuits/$$cell.sp || exit 1; done

# pictures of doc/layout.rst, committed
layout-figure:
	$(PYTHON_EXE) layout/almond_layout.py $(BUILD)/gds --png doc

# output device figures of doc/device_figures.rst
device:
	python3 benches/device/run_device.py $(BUILD)/device

# 30 fixed-seed mismatch samples of the trim and link benches at tt, 4, 6.6 and 12 mA, outside CI
JOBS ?= 8
mismatch: all
	signoff sim signoff/almond.toml link trim --corner tt --samples 30 --at imod=0.004,0.0066,0.012 -j $(JOBS) --out $(BUILD)/mismatch
	python3 -m almond.mismatch_summary $(BUILD)/mismatch

# the trim code's shift for a one-sigma draw of each matched device group, tt, 4 and 12 mA, outside CI
sensitivity: all
	signoff sim benches/sensitivity.toml sensitivity --corner tt --samples 0 --at imod=0.004,0.012 -j $(JOBS) --out $(BUILD)/sensitivity

# each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSING_BENCHES := rail_loop current_loop drain_loop diode_loop tail_loop bias comparator startup trim link
crossings: $(COSIM_LIB)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings

# almond_cal through the stock OpenROAD flow, at the slow and fast corners
flow:
	python3 flow/run_flow.py $(BUILD)/flow

# link runs behind the datasheet's curves, tt with the drawn cells extracted, outside CI
CURRENTS := 0.004,0.005,0.006,0.007,0.008,0.009,0.010,0.011,0.012
datasheet-runs: all
	signoff sim signoff/almond.toml link --corner tt --samples 0 --at imod=$(CURRENTS) -j $(JOBS) --out $(BUILD)/datasheet/current
	signoff sim signoff/almond.toml link --corner tt --samples 0 --at imod=0.004,0.012 --at temp=-40,85 -j $(JOBS) --out $(BUILD)/datasheet/temperature

# the model's curves: I_M at each corner's temperature, and the temperature at 4 and 12 mA, outside CI
# signoff sim exits 1 on these sweeps, because the agreement row needs the 8 mA link that a single current leaves
# out, so its status is ignored here. make datasheet-figures fails if a point of either sweep is missing.
TEMPERATURES := -40,-10,27,55,85
model-curves: all
	-signoff sim signoff/almond.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at imod=$(CURRENTS) -j $(JOBS) --out $(BUILD)/model_curves/current
	-signoff sim signoff/almond.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at imod=0.004,0.012 --at temp=$(TEMPERATURES) -j $(JOBS) --out $(BUILD)/model_curves/temperature

# pictures of doc/datasheet.rst from the runs above, with the model's curves and the trim codes of a whole
# signoff run where those folders exist
MODEL_CURVES ?= $(BUILD)/model_curves
SIGNOFF_RUN ?= $(BUILD)/signoff/almond
# A folder set on the make command line is passed even when it is missing, so that a wrong name fails.
given = $(or $(filter command line,$(origin $(1))),$(wildcard $($(1))))
datasheet-figures:
	python3 -m almond.datasheet_figures --runs $(BUILD)/datasheet \
	  $(if $(call given,MODEL_CURVES),--model $(MODEL_CURVES)) \
	  $(if $(call given,SIGNOFF_RUN),--signoff $(SIGNOFF_RUN)) --out doc

test: $(COSIM_LIB) $(LAYOUT_GDS)
	python3 -m pytest -q tests

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB) $(BUILD)/device $(BUILD)/gds $(BUILD)/extracted $(BUILD)/merged $(BUILD)/flow
