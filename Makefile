PYTHON ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := dorq_input_pair dorq_cap_bank dorq_cross_pair dorq_tail_dac dorq_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set undo_type memory' $<
	@test -s $@
