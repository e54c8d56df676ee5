# NERITE-CLOCK build
SHELL := /bin/bash
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
# a Python with the klayout module; python3 serves once requirements.txt is installed
PYTHON_EXE ?= python3
export PYTHON_EXE
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := xo_core xo_shift xo_dac xo_peak xo_comp xo_squarer
GENERATED_SCH := xschem/xo_dac.sch
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics check-schematics lock signoff test clean

all: netlist gmid cosim

include $(wildcard mk/*.mk)

netlist: $(NETLISTS)

# xschem writes no netlist where ~/.xschem is missing, so make it first
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the DAC's regular array is typed out by its script; check-schematics fails when it is stale
schematics: $(GENERATED_SCH)

xschem/xo_dac.sch: xschem/xo_dac.py
	cd xschem && python3 xo_dac.py xo_dac.sch

check-schematics:
	@for cell in $(GENERATED_SCH:xschem/%.sch=%); do \
	  (cd xschem && python3 $$cell.py /tmp/check_$$cell.sch) && \
	  cmp -s xschem/$$cell.sch /tmp/check_$$cell.sch || { echo "stale: xschem/$$cell.sch"; exit 1; }; \
	done

# main job: the whole circuit at the typical corner
lock: netlist cosim
	signoff sim signoff/nerite.toml lock --corner tt --samples 0

signoff: all
	signoff run signoff/nerite.toml

test: all check-schematics
	python3 -m pytest -q tests

clean:
	rm -rf build
