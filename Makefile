PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/orr_dual_range_ldo.toml
CELLS := ldo_bias ldo_ea ldo_gain ldo_comp ldo_pass ldo_divider ldo_level_shifter ldo_cout
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists typ corners mc unit test pending

netlists: $(NETLISTS)

# xschem can exit without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

typ: netlists
	signoff sim $(CONFIG) function --corner tt

corners: netlists
	signoff run $(CONFIG) --only spec

mc: netlists
	signoff sim $(CONFIG) yield --corner ss_cold

unit:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit netlists pending
	signoff run $(CONFIG)
