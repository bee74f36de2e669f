# Alpmix receiver front end

PYTHON ?= python3
VENV := build/venv
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# Run numpy on one thread, because its threads only spin on the small matrices of the model tests
export OPENBLAS_NUM_THREADS := 1

.PHONY: all run test gain s11 wake sequencer datasheet crossed mismatch clean

all: build/alpmix_sequencer.vvp build/alpmix_sequencer_cells.spice build/alpmix_switch_array.gds $(VENV)/done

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
build/alpmix_sequencer.json: rtl/alpmix_sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	yosys -q -l build/synth_sequencer.log -c scripts/synth_sequencer.tcl

build/alpmix_sequencer_cells.spice: build/alpmix_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(KIT_CELLS) alpmix_sequencer $@

# Switch array layout
build/alpmix_switch_array.gds: layout/alpmix_switch_array.py $(VENV)/done
	$(VENV)/bin/python layout/alpmix_switch_array.py --gds $@

doc/alpmix_switch_array.png: layout/alpmix_switch_array.py $(VENV)/done
	$(VENV)/bin/python layout/alpmix_switch_array.py --png $@

# Main figures at typical
# signoff sim exits 1 while any row of a bench is open, so the figures are read from its table
# and only a missing one fails. Its netlist column reads 'schematic' for every run, the extracted
# switch array included, so it is not printed.
MAIN := build/signoff/main
define figure
	@awk -F, -v row=$(1) '$$1 == row && $$2 == "typical" && $$3 != "" { print row " = " $$3 " " $$4; found = 1 } \
		END { exit !found }' $(MAIN)/spec/values.csv || { echo "no figure for $(1)"; exit 1; }
endef

run: all
	-signoff sim signoff/alpmix.toml tone wake --corner typical -j 2 --out $(MAIN)
	$(call figure,gain)
	$(call figure,s11)
	$(call figure,wake_up)

gain s11: all
	-signoff sim signoff/alpmix.toml tone --corner typical --out $(MAIN)
	$(call figure,$@)

wake: all
	-signoff sim signoff/alpmix.toml wake --corner typical --out $(MAIN)
	$(call figure,wake_up)

# Sequencer benches in Icarus and the stock flow
sequencer: all
	-signoff sim signoff/alpmix.toml seq flow --corner typical -j 2 --out $(MAIN)
	$(call figure,sequencer_bench)
	$(call figure,sequencer_reset)
	$(call figure,sequencer_routing)
	$(call figure,sequencer_setup)
	$(call figure,sequencer_hold)

# Datasheet table and plots, from the run folder that make test leaves
datasheet: $(VENV)/done
	$(VENV)/bin/python scripts/datasheet.py build/signoff/alpmix

# Crossed corners and mismatch, outside CI
CROSSED := ss_hot,ss_high,ss_high_hot,ff_low,ff_cold_low,ff_cold,tt_hot,sf,fs,tt_rc_wcs,tt_rc_bcs

crossed: all
	-signoff sim sweeps/alpmix_crossed.toml lopath loop tianoise model tone wake --corner $(CROSSED) \
		--out build/signoff/crossed | tee build/crossed.log
	$(VENV)/bin/python scripts/record_sweep.py "Crossed corners" build/crossed.log "make crossed" > doc/crossed_corners.rst

mismatch: all
	-signoff sim sweeps/alpmix_mismatch.toml tone --corner typical --out build/signoff/mismatch | tee build/mismatch.log
	$(VENV)/bin/python scripts/record_sweep.py "Mismatch at typical" build/mismatch.log "make mismatch" > doc/mismatch.rst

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
