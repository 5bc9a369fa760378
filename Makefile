# ==============================================================================
# Makefile  build, simulation and checks of the KISFAD converter
# ==============================================================================
SHELL   := /bin/bash
CELLS   := sample_tg chopper sign_comp flash_comp trim_bank ladder clkgen
NETLIST := $(patsubst %,build/netlist/%.spice,$(CELLS))
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist sim check test layout layout-picture model datasheet clean

all: netlist logic

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
netlist: $(NETLIST) build/netlist/fold_stage.spice


build/netlist/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/netlist

# ------------------------------------------------------------------------------
# Conversion logic
# ------------------------------------------------------------------------------
LOGIC_RTL  := rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv \
              rtl/kisfad_cal.sv rtl/kisfad_logic.sv
LOGIC_TOPS := kisfad_convert kisfad_logic
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic logic-bench

logic: $(patsubst %,build/logic/%.spice,$(LOGIC_TOPS))

# One Yosys run maps the whole logic, with kisfad_convert as a module of its
# own; each subcircuit is written from that one netlist.
build/logic/kisfad_logic.json: $(LOGIC_RTL) scripts/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/%.spice: build/logic/kisfad_logic.json scripts/netlist_to_spice.py $(VENV)/done
	python3 scripts/netlist_to_spice.py $< --library $(CELL_SPICE) --top $* -o $@

# the logic bench and reset test on the core model, as signoff runs them
logic-bench: $(LOGIC_RTL)
	bash scripts/logic_bench.sh

# ------------------------------------------------------------------------------
# OpenROAD flow of the logic
# ------------------------------------------------------------------------------
.PHONY: flow

# the stock flow in build/flow, timed at its slow and fast corners
flow:
	python3 scripts/flow.py

# ------------------------------------------------------------------------------
# Layout of the folding stage
# ------------------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FOLD_CELLS  := sample_tg chopper sign_comp trim_bank
FOLD_LEAVES := $(patsubst %,build/netlist/%.spice,$(FOLD_CELLS))

layout: build/layout/fold_stage.gds build/layout/fold_stage_lvs.spice

# Magic exits 0 after a script error, so its log is read instead
build/layout/fold_stage.gds: scripts/fold_stage_layout.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || true
	@if grep -q "^Error" build/layout/magic.log || [ ! -f $@ ]; then \
	    tail -20 build/layout/magic.log >&2; rm -f $@; exit 1; fi
	@grep "drc errors" build/layout/magic.log

# the stage from its schematic with its leaf cells, for runs by hand
build/netlist/fold_stage.spice: spice/fold_stage.spice $(FOLD_LEAVES)
	cat $^ > $@

# the LVS schematic: the stage and its leaf cells
build/layout/fold_stage_lvs.spice: spice/fold_stage.spice $(FOLD_LEAVES)
	mkdir -p build/layout
	cat $^ > $@

# the picture in doc/, remade by hand after a change of the drawing
layout-picture: build/layout/fold_stage.gds scripts/layout_picture.py
	$(PYTHON_EXE) scripts/layout_picture.py $< doc/fold_stage_layout.png

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------
sim: $(VENV)/done netlist logic
	signoff sim signoff/kisfad.toml convert --corner tt

test: $(VENV)/done
	python3 -m pytest -q tests

check: $(VENV)/done netlist logic layout test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Recorded runs, outside CI
# ------------------------------------------------------------------------------
# Each prints figures that the design notes quote with the command.
SIGMA_RUN      := signoff sim signoff/kisfad.toml offset --corner tt --samples 50
PARAMETERS_RUN := signoff sim signoff/records/characterise.toml model_parameters --corner tt

.PHONY: sigma thresholds crossed parameters

sigma: $(VENV)/done netlist
	$(SIGMA_RUN) -j 4 --out build/sigma
	python3 scripts/offset_sigma.py build/sigma/spec/offset --run "make sigma ($(SIGMA_RUN))" \
	    -o benches/offset_sigma.tsv

thresholds: $(VENV)/done netlist
	signoff sim signoff/records/characterise.toml core_thresholds --corner tt

# core model parameters at tt, kept in model/
parameters: $(VENV)/done netlist layout
	$(PARAMETERS_RUN) --out build/parameters
	mkdir -p model
	cp build/parameters/spec/model_parameters/tt/parameters_tt.txt model/parameters_tt.txt

crossed: $(VENV)/done netlist logic
	signoff sim signoff/records/characterise.toml $(CROSSED_BENCHES) -j 6 \
	    --corner ss_hot,ff_hot_low,ff_cold_rc_high,ss_cold_rc_low

CROSSED_BENCHES := track fold trim_sign trim_flash_outer sleep noise common_mode wake wake_held

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
# The calibration RTL on the core model of one corner, over the 16 seeded
# dies: INL, DNL, SNDR and the searches that missed.
MODEL_PARAMETERS := model/parameters_tt.txt
MODEL_SOURCES    := model/adc_tb.sv model/kisfad_model.sv model/kisfad_core_model.sv $(LOGIC_RTL)

.PHONY: model

model: $(VENV)/done $(MODEL_SOURCES) $(MODEL_PARAMETERS)
	mkdir -p build/model
	iverilog -g2012 -o build/model/adc_tb.vvp $(MODEL_SOURCES)
	vvp -n build/model/adc_tb.vvp +parameters=$(MODEL_PARAMETERS) +out=build/model/record.txt +dies=16
	python3 scripts/adc_figures.py build/model/record.txt

# ------------------------------------------------------------------------------
# Later steps
# ------------------------------------------------------------------------------
datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
