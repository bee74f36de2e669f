# Alpmix receiver front end

PYTHON ?= python3
VENV := build/venv
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all run test gain s11 wake tone-run wake-run clean

all: build/alpmix_sequencer.vvp build/alpmix_sequencer_cells.spice $(VENV)/done

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Sequencer for co-simulation
build/alpmix_sequencer.vvp: rtl/alpmix_sequencer.sv sim/alpmix_sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -s alpmix_sequencer_cosim -o $@ $^

# Sequencer in kit cells, for its leakage
build/alpmix_sequencer.json: rtl/alpmix_sequencer.sv scripts/synth_sequencer.ys
	mkdir -p build
	yosys -q -l build/synth_sequencer.log -s scripts/synth_sequencer.ys

build/alpmix_sequencer_cells.spice: build/alpmix_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(KIT_CELLS) alpmix_sequencer $@

# Main figures at typical
TONE_LOG := build/signoff/alpmix.sim.tone/spec/tone/typical/post.log
WAKE_LOG := build/signoff/alpmix.sim.wake/spec/wake/typical/post.log

run: tone-run wake-run
	@grep -h -E '^(gain_db|s11_db) = ' $(TONE_LOG)
	@grep -h -E '^wake_ns = ' $(WAKE_LOG)

gain: tone-run
	@grep -h -E '^gain_db = ' $(TONE_LOG)

s11: tone-run
	@grep -h -E '^s11_db = ' $(TONE_LOG)

wake: wake-run
	@grep -h -E '^wake_ns = ' $(WAKE_LOG)

tone-run: all
	signoff sim signoff/alpmix.toml tone --corner typical

wake-run: all
	signoff sim signoff/alpmix.toml wake --corner typical

# Tests, then sign-off of every configuration
test: all
	$(VENV)/bin/python -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
