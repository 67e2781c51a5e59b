# Spemux build

RTL_DIR    := rtl
COSIM_DIR  := build/rtl
ICARUS_DIR := build/icarus

SEQUENCER_SOURCES := $(RTL_DIR)/spemux_sequencer.sv
COSIM_SOURCES     := $(RTL_DIR)/spemux_cosim.sv $(SEQUENCER_SOURCES)
COSIM16_SOURCES   := $(RTL_DIR)/spemux_cosim16.sv $(SEQUENCER_SOURCES)
COSIM16_LIBRARIES := $(COSIM_DIR)/spemux_cosim16_read.so $(COSIM_DIR)/spemux_cosim16_boost.so

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: rtl logic logic16 flow flow16 check frame-plot crossings

# Build the d_cosim libraries
rtl: $(COSIM_DIR)/spemux_cosim.so $(COSIM16_LIBRARIES)

# vlnggen names its library after an argument that ends in .v, so from .sv
# sources it writes .so and exits 0 even when Verilator fails. Each library
# is built in a folder of its own beside it, then checked for and renamed.
# The sixteen-slot file holds two wrappers, so each of its libraries names
# its top module, after -- because ngspice reads options anywhere on its
# command line.
define vlnggen
	rm -rf $(basename $@)
	mkdir -p $(basename $@)
	@echo "vlnggen $(2), log in $(basename $@)/vlnggen.log"
	cd $(basename $@) && ngspice vlnggen $(1) $(abspath $(2)) \
		< /dev/null > vlnggen.log 2>&1
	@test -f $(basename $@)/.so || { cat $(basename $@)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(basename $@)/.so $@
endef

$(COSIM_DIR)/spemux_cosim.so: $(COSIM_SOURCES)
	$(call vlnggen,,$(COSIM_SOURCES))

# Both sixteen-slot libraries define the same Verilator symbols, and in one
# deck the second library loaded would call the first one's model. Each is
# linked again with -Bsymbolic, so that it binds its own.
$(COSIM16_LIBRARIES): $(COSIM_DIR)/%.so: $(COSIM16_SOURCES)
	$(call vlnggen,-- --top-module $*,$(COSIM16_SOURCES))
	cd $(basename $@)/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o \
		Vlng__ALL.a -pthread -lpthread -Wl,-Bsymbolic -o $(abspath $@)

# Run the sequencer test and the sequencer bench around the model
logic:
	scripts/logic_bench.sh $(ICARUS_DIR)

logic16:
	scripts/logic_bench.sh --slots 16 $(ICARUS_DIR)16

# Route the sequencer through the kit's stock flow and time it
flow:
	flow/run.sh build/flow

flow16:
	flow/run.sh --slots 16 build/flow16

# Run sign-off on every configuration, then the script tests
check: rtl layout
	@echo "Open items, from signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	$(PYTHON) -m pytest -q tests

# Simulate one frame at typical and plot it
frame-plot: rtl layout
	signoff sim signoff/spemux.toml frame --corner tt --out build/frame
	$(PYTHON) scripts/plot_frame.py build/frame/spec/frame/tt/frame.dat doc/frame_tt.png

# Run the shortest bench of each block once at the crossings of the ranges
# The frame runs pin vdd and clk_mhz to each corner's own, so that the rows
# which move them add no second frame at the same crossing. signoff refuses a
# single mismatch sample, so offset runs once without mismatch. Pass
# SIM_FLAGS=--schematic to keep the schematic core and pair where a layout
# exists; the frames then add the core's estimated wiring.
CROSSINGS_LOW  := slow_hot,slow_hot_bcs,fast_low,fast_low_wcs,slow_bcs
CROSSINGS_HIGH := fast_cold,fast_wcs
# The far-end deck of sixteen channels pins supply and temperature too, so
# the crossings are grouped by both (corners:vdd:temp).
CROSSINGS16    := slow_hot,slow_hot_bcs,fast_low,fast_low_wcs:1.08:85 slow_bcs:1.08:-20 fast_cold:1.32:-20 fast_wcs:1.32:85
SIM_FLAGS      ?=
FRAME_FLAGS    := $(SIM_FLAGS) $(if $(findstring --schematic,$(SIM_FLAGS)),--at core_wires=1)

crossings: rtl layout
	@status=0; \
	signoff sim bench/crossings.toml loop transfer droop offset --corner $(CROSSINGS_LOW),$(CROSSINGS_HIGH) \
		--samples 0 $(SIM_FLAGS) -j $(JOBS) --out build/crossings/cells || status=1; \
	signoff sim bench/crossings.toml frame --corner $(CROSSINGS_LOW) --at vdd=1.08 --at clk_mhz=2.5 \
		$(FRAME_FLAGS) -j $(JOBS) --out build/crossings/frame_low || status=1; \
	signoff sim bench/crossings.toml frame --corner $(CROSSINGS_HIGH) --at vdd=1.32 --at clk_mhz=2.5 \
		$(FRAME_FLAGS) -j $(JOBS) --out build/crossings/frame_high || status=1; \
	signoff sim bench/crossings16.toml loop bias --corner $(CROSSINGS_LOW),$(CROSSINGS_HIGH) \
		--samples 0 $(SIM_FLAGS) -j $(JOBS) --out build/crossings/cells16 || status=1; \
	for group in $(CROSSINGS16); do \
		set -- $$(echo $$group | tr ':' ' '); \
		signoff sim bench/crossings16.toml farend --corner $$1 --at vdd=$$2 --at temp=$$3 --at clk_mhz=2.5 \
			$(FRAME_FLAGS) -j $(JOBS) --out build/crossings/farend_$$2_$$3 || status=1; \
	done; \
	exit $$status

# Draw the cores in batch Magic and add the EXTBlock that Magic leaves out
# Magic writes each core and its LEF in a session of its own, and the pair
# and the bias strips are copied out of the cores' GDS with their subcells.
# Magic runs in an emptied folder, so no stale .mag of a block is read back.
LAYOUT_DIR     := build/layout
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
LAYOUT_CELLS   := spemux_pair spemux_bias spemux_core
LAYOUT16_CELLS := spemux_bias16 spemux_core16
MAGIC_RC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_LAYERS     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/spemux_core.gds $(LAYOUT_DIR)/spemux_core16.gds

# Draw one core in a Magic session of its own and check its GDS and LEF
define magic_core
	@echo "magic layout/$(1).tcl, log in $(LAYOUT_DIR)/$(2)"
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(abspath layout/$(1).tcl) < /dev/null > $(2) 2>&1
	@grep "^spemux_[a-z0-9]*:" $(LAYOUT_DIR)/$(2)
	@for file in $(1).gds $(1).lef; do \
		test -f $(LAYOUT_DIR)/$$file || { tail -20 $(LAYOUT_DIR)/$(2); echo "magic wrote no $$file"; exit 1; }; \
	done
endef

$(LAYOUT_DIR)/spemux_core.gds: $(LAYOUT_SOURCES) scripts/add_extblock.py
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	$(call magic_core,spemux_core,magic.log)
	@for cell in $(filter-out spemux_core,$(LAYOUT_CELLS)); do \
		klayout -zz -r scripts/gds_cell.py -rd gds=$(LAYOUT_DIR)/spemux_core.gds -rd cell=$$cell \
			-rd out=$(LAYOUT_DIR)/$$cell.gds || exit 1; \
	done
	$(call magic_core,spemux_core16,magic16.log)
	klayout -zz -r scripts/gds_cell.py -rd gds=$(LAYOUT_DIR)/spemux_core16.gds -rd cell=spemux_bias16 \
		-rd out=$(LAYOUT_DIR)/spemux_bias16.gds
	@for cell in $(LAYOUT_CELLS) $(LAYOUT16_CELLS); do \
		klayout -zz -r scripts/add_extblock.py -rd gds=$(LAYOUT_DIR)/$$cell.gds || exit 1; \
	done

$(LAYOUT_DIR)/spemux_pair.gds $(LAYOUT_DIR)/spemux_bias.gds $(LAYOUT_DIR)/spemux_core.lef: $(LAYOUT_DIR)/spemux_core.gds
$(LAYOUT_DIR)/spemux_core16.gds $(LAYOUT_DIR)/spemux_bias16.gds $(LAYOUT_DIR)/spemux_core16.lef: $(LAYOUT_DIR)/spemux_core.gds

# Pictures of the drawn pair and cores for the README
layout-plot: layout
	klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT_DIR)/spemux_pair.gds \
		-rd png=doc/spemux_pair.png -rd lyp=$(KIT_LAYERS)
	klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT_DIR)/spemux_core.gds \
		-rd png=doc/spemux_core.png -rd lyp=$(KIT_LAYERS) -rd size=1000x390
	klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT_DIR)/spemux_core16.gds \
		-rd png=doc/spemux_core16.png -rd lyp=$(KIT_LAYERS) -rd size=1600x350

# Run the model bench at the three corners, outside sign-off
# signoff sim judges every row of the bench at each corner it is given, so
# the typical-only rows read as missed at slow and fast. The run is
# taken as done when every corner printed its agreement.
MODEL_RUN    := build/model
MODEL_RECORD := $(MODEL_RUN)/spec/model/tt/record.dat

.PHONY: model-run model-fit datasheet-plots

model-run: $(MODEL_RECORD)

$(MODEL_RECORD): $(LAYOUT_DIR)/spemux_pair.gds scripts/model_bench.py model/spemux_model.sv model/spemux_record_tb.sv
	-signoff sim signoff/spemux.toml model --corner tt,slow,fast -j $(JOBS) --out $(MODEL_RUN)
	@for corner in tt slow fast; do \
		grep -q "^agreement_mv = " $(MODEL_RUN)/spec/model/$$corner/command.log \
			|| { echo "model bench did not finish at $$corner"; exit 1; }; \
	done

# Copy the typical fit into the model, for the benches that use it alone
model-fit: $(MODEL_RECORD)
	cp $(MODEL_RUN)/spec/model/tt/spemux_model_fit.svh model/spemux_model_fit.svh

# Plot the datasheet's curves from the typical run
datasheet-plots: $(MODEL_RECORD)
	$(PYTHON) scripts/plot_datasheet.py settling $(MODEL_RUN)/spec/model/tt doc/settling_tt.png
	$(PYTHON) scripts/plot_datasheet.py transfer $(MODEL_RUN)/spec/model/tt doc/static_error_tt.png
	$(PYTHON) scripts/plot_datasheet.py spectrum $(MODEL_RUN)/spec/model/tt doc/spectrum_tt.png --channel 0
