SHELL := /bin/bash
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := dorq_input_pair dorq_cap_bank dorq_cross_pair dorq_tail_dac dorq_bias dorq_tail_enable dorq_replica_bank dorq_osc_detect
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/dorq_*.tcl))
MODEL := build/model/dorq_tank_lna.osdi build/model/dorq_replica_detector.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tone tune kick power dac supply coils idle open_mode

.PHONY: all setup netlist layout model benches plots two-tone crossings search test pytest signoff clean

all: benches

setup:
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends make > /dev/null
	python3 -m venv .venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,plots]'

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set undo_type memory' $<
	@test -s $@

layout: $(LAYOUTS)

# magic writes into its working folder, so each script runs from build/layout
build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/$*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ && test -s $(@D)/$*.gds || { tail -n 20 $(@D)/$*.log; exit 1; }

# the replica bank sets its own sizes and draws with the main bank's script
build/layout/dorq_replica_bank.mag: layout/dorq_cap_bank.tcl

model: $(MODEL)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# main benches at the typical corner, mismatch left out
# layouts first, because the drawn cells are simulated as extracted. The table is printed even when a row fails.
benches: netlist layout
	signoff sim signoff/dorq_tank_lna.toml $(BENCHES) --corner tt --samples 0 --out build/benches; \
	status=$$?; cat build/benches/spec/table.md || exit 1; exit $$status

# plots of the typical corner for the README, and a picture of each layout
plots: netlist layout
	signoff sim signoff/dorq_tank_lna.toml ac gain_codes --corner tt --out build/plots
	$(PYTHON) doc/plots.py doc --ac build/plots/spec/ac/tt --gain build/plots/spec/gain_codes/tt
	for mag in $(LAYOUTS); do \
	  cell=$$(basename $$mag .mag); \
	  klayout -zz -r doc/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# transistor two-tone at typical, outside the sign-off run, recorded in doc/two_tone_schematic.rst
# or, once every drawn cell is extracted, doc/two_tone_extracted.rst
# TWO_TONE_CORNER picks another corner, recorded in doc/two_tone_extracted_CORNER.rst
TWO_TONE_CORNER ?= tt
two-tone: netlist layout
	TWO_TONE_JOBS=$$(nproc) signoff sim signoff/dorq_tank_lna.toml two_tone --corner $(TWO_TONE_CORNER) --samples 0 --out build/two_tone_$(TWO_TONE_CORNER) | tee build/two_tone_$(TWO_TONE_CORNER).log
	$(PYTHON) benches/two_tone_record.py build/two_tone_$(TWO_TONE_CORNER)/spec/two_tone/$(TWO_TONE_CORNER) build/two_tone_$(TWO_TONE_CORNER).log doc $(TWO_TONE_CORNER)

# each block's shortest benches at the crossings of the specification's ranges, outside the sign-off run,
# recorded in doc/crossings_schematic.rst or doc/crossings_extracted.rst
crossings: netlist layout
	$(PYTHON) benches/crossings.py build/crossings

# the whole power-up search on the transistor replica at typical, at the trimmed bank code and at code 0,
# outside the sign-off run, recorded in doc/search_schematic.rst or, once every cell it simulates is
# extracted, doc/search_extracted.rst. SEARCH_FLAGS=--schematic runs it on the schematics, several times faster.
SEARCH_FLAGS ?=
search: netlist layout
	set -o pipefail; signoff sim signoff/dorq_tank_lna.toml search --corner tt --samples 0 $(SEARCH_FLAGS) --out build/search | tee build/search.log
	$(PYTHON) benches/search.py record build/search/spec/search/tt build/search.log doc

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout model
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $$(nproc) | tee build/signoff-$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build spec
