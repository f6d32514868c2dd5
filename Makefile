SHELL      := /bin/bash
PYTHON     ?= python3
XSCHEM     ?= xschem
IVERILOG   ?= iverilog
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL        := $(wildcard rtl/*.sv)
VENV       := $(BUILD)/venv

# the project's Python packages, first on PATH for the benches that signoff starts
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlists rtl logic-map test loop loop-transistor hop-transistor signoff margins plots clean

all: netlists rtl

# PYTHON
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# LEAF CELLS
netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym cells/devices/*.sym) xschemrc
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem-home
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x --rcfile xschemrc -o $(abspath $(BUILD)/cells) $<
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# LOGIC, for d_cosim
rtl: $(BUILD)/rtl/kokinj_logic.vvp

$(BUILD)/rtl/kokinj_logic.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $@ -s kokinj_logic $(RTL)

# the logic mapped to ASAP7's slow library and timed without placement (a development run, about
# two minutes; gates nothing)
logic-map:
	rtl/map/logic_map.sh

# RUNS
test: venv netlists rtl
	$(PYTHON) -m pytest -q tests

loop: venv netlists rtl
	signoff sim signoff/kokinj.toml loop --corner tt

# the transistor loop with the logic from reset, warm-started at ratio 16 (over two hours a corner)
CORNER ?= tt
loop-transistor: venv netlists rtl
	$(PYTHON) benches/kokinj_bench.py loop --corner $(CORNER)

# a hop from ratio 16 to ratio 8 on the whole transistor deck, no logic: each ratio's codes placed as the
# loop bench places them, moved at one rclk edge (about half an hour of one core at tt, the hop itself 9
# minutes; gates nothing); its CSV is doc/hop_model.py's --transistor-trace
hop-transistor: venv netlists
	$(PYTHON) benches/hop_transistor.py --corner $(CORNER)

signoff: venv netlists rtl
	signoff run signoff/kokinj.toml

# the whole sign-off again with every wire load doubled (0.3 fF local, 2.0 fF on nets that leave a
# cell), in a folder of its own; its figures go to the datasheet's margins table
margins: venv netlists rtl
	signoff run signoff/kokinj.toml -D wire_scale=2 --out $(BUILD)/margins

# lock transient plot from the last `make loop`
plots: venv
	$(PYTHON) doc/lock_transient.py

clean:
	rm -rf $(BUILD)
