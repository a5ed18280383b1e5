# bastap build and checks

SHELL := /bin/bash
XSCHEM ?= xschem
VENV_PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist venv test lane review plots clean

all: netlist word_source venv

include mk/word_source.mk

netlist: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and an undo buffer in memory for parallel runs
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

venv: $(VENV_PYTHON)

$(VENV_PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install -q -r requirements.txt
	@touch $@

# project tests, then the whole sign-off
test: all
	$(VENV_PYTHON) -m pytest -q tests
	signoff run signoff/bastap.toml

# transistor lane at the typical corner, with its eye
lane: all
	signoff sim signoff/bastap.toml lane --corner tt
	@echo "eye diagram: build/signoff/bastap.sim.lane/spec/lane/tt/eye.png"

clean:
	rm -rf build
