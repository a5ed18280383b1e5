# bastap build and checks

SHELL := /bin/bash
XSCHEM ?= xschem
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and an undo buffer in memory for parallel runs
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

clean:
	rm -rf build
