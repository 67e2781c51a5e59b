# Spemux build

RTL_DIR    := rtl
COSIM_DIR  := build/rtl
ICARUS_DIR := build/icarus

SEQUENCER_SOURCES := $(RTL_DIR)/spemux_sequencer.sv
COSIM_SOURCES     := $(RTL_DIR)/spemux_cosim.sv $(SEQUENCER_SOURCES)

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: rtl logic check frame-plot

# Build the d_cosim library
rtl: $(COSIM_DIR)/spemux_cosim.so

# vlnggen names its library after an argument that ends in .v, so from .sv
# sources it writes .so and exits 0 even when Verilator fails. Check for the
# library and rename it.
$(COSIM_DIR)/spemux_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	@echo "vlnggen $(COSIM_SOURCES), log in $(COSIM_DIR)/vlnggen.log"
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_SOURCES)) \
		< /dev/null > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

# Run the sequencer testbench
logic: $(ICARUS_DIR)/spemux_sequencer_tb.vvp
	vvp -n $<

$(ICARUS_DIR)/spemux_sequencer_tb.vvp: $(SEQUENCER_SOURCES) tests/rtl/spemux_sequencer_tb.sv
	mkdir -p $(ICARUS_DIR)
	iverilog -g2012 -Wall -o $@ $^

# Run sign-off on every configuration, then the script tests
check: rtl
	@echo "Open items, from signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	$(PYTHON) -m pytest -q tests

# Simulate one frame at typical and plot it
frame-plot: rtl
	signoff sim signoff/spemux.toml frame --corner tt --out build/frame
	$(PYTHON) scripts/plot_frame.py build/frame/spec/frame/tt/frame.dat doc/frame_tt.png
