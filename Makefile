PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ldo_bias ldo_ea ldo_gain ldo_comp ldo_pass ldo_divider ldo_level_shifter ldo_cout
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem can exit without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }
