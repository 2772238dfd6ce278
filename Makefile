PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mimtally.toml
BUILD := build
VVP := $(BUILD)/rtl/controller.vvp $(BUILD)/rtl/controller_x2.vvp

.PHONY: all rtl layout logic flow model-params model-records pytest signoff test ramp noise-plot layout-plot timing-plot crossings tables clean

all: rtl layout

layout: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: $(wildcard layout/*.py)
	mkdir -p $(dir $@)
	$(PYTHON) layout/core.py $@

rtl: $(VVP)

$(BUILD)/rtl/controller.vvp: rtl/controller.sv rtl/controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s controller_cosim rtl/controller.sv rtl/controller_cosim.sv

# one icarus run serves both columns of the step bench
$(BUILD)/rtl/controller_x2.vvp: rtl/controller.sv rtl/controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s controller_cosim -P controller_cosim.COLUMNS=2 rtl/controller.sv rtl/controller_cosim.sv

# the controller's self-checking bench and reset test in icarus
logic:
	bash scripts/logic_bench.sh $(BUILD)/logic

# the controller through the kit's stock openroad flow, timed at its slow and fast corners
flow:
	bash scripts/flow_bench.sh $(BUILD)/flow

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items; SIGNOFF FAIL or ERROR fails make
signoff: rtl layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: rtl logic pytest signoff

# whole-circuit ramp at typical on the extracted core, with its plot
ramp: rtl layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --out $(BUILD)/ramp
	$(PYTHON) scripts/plot_ramp.py $(BUILD)/ramp/spec/ramp/tt doc/ramp_tt.png "extracted core"

# noise spectrum at typical on the extracted core, and the core's layout
noise-plot: rtl layout
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out $(BUILD)/noise
	cd scripts && $(PYTHON) plot_noise.py ../$(BUILD)/noise/spec/noise/tt ../doc/noise_tt.png "extracted core"

# the phases at typical, rerun for three clocks on a coarser grid, as the datasheet's timing plot
timing-plot: rtl layout
	$(SIGNOFF) sim $(CONFIG) phases --corner tt --out $(BUILD)/phases
	cd scripts && $(PYTHON) plot_timing.py ../$(BUILD)/phases/spec/phases/tt ../doc/timing_tt.png "schematic"

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py $(BUILD)/gds/core.gds doc/core_layout.png

# the model bench at every corner on the extracted core: its parameter files, kept for the
# full records, and the plot of the model against the transistors at tt
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-params: rtl layout
	mkdir -p $(BUILD)/model model/params
	for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out $(BUILD)/model/$$corner \
	        > $(BUILD)/model/$$corner.log 2>&1 & \
	done; wait
	for corner in $(MODEL_CORNERS); do \
	    cp $(BUILD)/model/$$corner/spec/model/$$corner/parameters.toml model/params/$$corner.toml || exit 1; \
	done
	$(PYTHON) scripts/plot_model.py $(BUILD)/model/tt/spec/model/tt/comparison.csv doc/model_residue_tt.png \
	    "model against the transistors, 0 to 60 nA ramp, tt, extracted core"

# linearity to +511 and dynamic range on the model alone, from the committed parameter files
model-records:
	$(PYTHON) scripts/model_records.py model/params doc

# each block's shortest bench at the crossings of the ranges, outside CI, and the step bench
# at tt beside them for the capacitor skew
CROSSINGS := ss_cold_low_rc ss_hot_low_rc ff_hot_low_vdd ff_cold ff_hot_high_rc tt_high_rc tt_low_rc
crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	for crossing in $(CROSSINGS); do \
	    $(SIGNOFF) sim crossings/crossings.toml ota loop comparator phases bias step \
	        --corner $$crossing --samples 0 -j 1 --out $(BUILD)/crossings/$$crossing \
	        > $(BUILD)/crossings/$$crossing.log 2>&1 & \
	done; \
	$(SIGNOFF) sim crossings/crossings.toml step --corner tt --samples 0 -j 1 --out $(BUILD)/crossings/tt \
	    > $(BUILD)/crossings/tt.log 2>&1 & \
	wait
	$(PYTHON) scripts/crossings_table.py $(BUILD)/crossings doc/crossings.rst

tables:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
