# kokinj: injection-locked ring clock multiplier on ASAP7.
#   make loop      the main job: the transistor loop at the typical corner (signoff sim)
#   make test      the project's own tests (netlists, RTL bench, model)
#   make signoff   the whole sign-off run, every corner (long: start it in the background)
# Generated files go to build/ and are never committed.

SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEM     ?= xschem
IVERILOG   ?= iverilog
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL        := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl test loop signoff clean

all: netlists rtl

# Each leaf cell's xschem schematic becomes build/cells/CELL.spice, its top as a .subckt.
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym cells/devices/*.sym) xschemrc
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem-home
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x --rcfile xschemrc -o $(abspath $(BUILD)/cells) $<
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# The logic, compiled for ngspice's d_cosim (Icarus) under the loop deck.
rtl: $(BUILD)/rtl/kokinj_logic.vvp

$(BUILD)/rtl/kokinj_logic.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $@ -s kokinj_logic $(RTL)

test: netlists rtl
	$(PYTHON) -m pytest -q tests

loop: netlists rtl
	signoff sim signoff/kokinj.toml loop --corner tt

signoff: netlists rtl
	signoff run signoff/kokinj.toml

clean:
	rm -rf $(BUILD)
