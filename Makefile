PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/orr_dual_range_ldo.toml
CELLS := ldo_bias ldo_ea ldo_gain ldo_comp ldo_clamp ldo_pass ldo_divider ldo_level_shifter ldo_cout
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low_vin sf_cold fs_cold ss_low_passives ff_high_passives
CROSSING_BENCHES := pass divider latch deglitch bias dc range_step glitch startup loop psrr
SIM_CORES ?= 2

MC := benches/mc.toml
MC_RUNS := yield:ss_cold yield_lo:ss_cold no_vddl:ss_cold,fs_cold,ss_low_passives fast_step:ss_cold \
	loop:ff_hot,ss_cold

.PHONY: netlists typ corners mc crossings unit test pending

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

# Each bench runs at the corners of its rows in benches/mc.toml. They are named again here to keep the
# bench's other rows off the corners that file adds. Every run is made even after a failure, and the
# target fails at the end if any did.
mc: netlists
	@mkdir -p build/mc; failed=""; \
	for run in $(MC_RUNS); do \
		bench=$${run%%:*}; corners=$${run#*:}; log=build/mc/$$bench.log; \
		echo "mc $$bench $$corners"; \
		signoff sim $(MC) $$bench --corner $$corners -j $(SIM_CORES) --out build/mc/$$bench > $$log 2>&1 \
			|| failed="$$failed $$bench"; \
		grep '^row ' $$log || echo "no row printed, see $$log"; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# Rows keep their own sweeps of temperature, VIN and VDDL, so each crossing point is among the runs of its
# corner. Every run is made even after a failure, and the target fails at the end if any did.
crossings: netlists
	@mkdir -p build/crossings; failed=""; \
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			log=build/crossings/$$bench.$$corner.log; \
			echo "crossing $$bench $$corner"; \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j $(SIM_CORES) \
				--out build/crossings/$$bench/$$corner > $$log 2>&1 || failed="$$failed $$bench.$$corner"; \
			grep '^row ' $$log || echo "no row printed, see $$log"; \
		done; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

unit:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit netlists pending
	signoff run $(CONFIG)
