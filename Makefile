# ==============================================================================
# Makefile  build, simulation and checks of the KISFAD converter
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CELLS   := sample_tg chopper sign_comp flash_comp trim_bank ladder clkgen
NETLIST := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist

all: netlist

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/netlist

# ------------------------------------------------------------------------------
# Conversion logic
# ------------------------------------------------------------------------------
LOGIC_RTL   := rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv
CELL_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic logic-test

logic: build/logic/kisfad_convert.spice

build/logic/kisfad_convert.json: $(LOGIC_RTL) scripts/synth.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/kisfad_convert.spice: build/logic/kisfad_convert.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< --library $(CELL_SPICE) --top kisfad_convert -o $@

logic-test: $(LOGIC_RTL) tests/encoder_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/encoder_tb.vvp tests/encoder_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/encoder_tb.vvp
	$(PYTHON) -m pytest -q tests/test_netlist_to_spice.py
