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
