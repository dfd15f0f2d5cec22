SHELL := /bin/bash
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := dorq_input_pair dorq_cap_bank dorq_cross_pair dorq_tail_dac dorq_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tone tune kick power dac coils idle open_mode

.PHONY: all setup schematics netlist benches plots test pytest signoff clean

all: benches

setup:
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends make > /dev/null
	python3 -m venv .venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,plots]'

schematics:
	python3 xschem/typeout.py

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set undo_type memory' $<
	@test -s $@

# main benches at the typical corner, mismatch left out
benches: netlist
	signoff sim signoff/dorq_tank_lna.toml $(BENCHES) --corner tt --samples 0 --out build/benches
	@cat build/benches/spec/table.md

# plots of the typical corner for the README
plots: netlist
	signoff sim signoff/dorq_tank_lna.toml ac --corner tt --out build/plots
	$(PYTHON) doc/plots.py build/plots/spec/ac/tt doc

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $$(nproc) | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build spec
