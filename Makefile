PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
PYTHON_EXE ?= python3
CONFIG := signoff/orr_dual_range_ldo.toml
CELLS := ldo_bias ldo_ea ldo_gain ldo_comp ldo_clamp ldo_fast ldo_pass ldo_divider ldo_level_shifter ldo_cout
CORE_CONFIG := signoff/ldo_core.toml
LAYOUT := build/layout/ldo_core.mag
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low_vin sf_cold fs_cold ss_low_passives ff_high_passives
CROSSING_BENCHES := pass divider latch deglitch bias dc range_step glitch startup loop psrr
RAMPS := benches/ramps.toml
RAMP_CORNERS := tt ss_cold ff_hot $(CROSSING_CORNERS)
SIM_CORES ?= 2

DATASHEET := benches/datasheet.toml
DATASHEET_BENCHES ?= regulation dropout supply psrr_bands noise_density
DATASHEET_OUT ?= build/datasheet
SIGNOFF_OUT ?= build/signoff/orr_dual_range_ldo
CORE_REPORT ?= $(dir $(patsubst %/,%,$(SIGNOFF_OUT)))ldo_core/report.json

MC := benches/mc.toml
MC_RUNS := yield:ss_cold yield_lo:ss_cold no_vddl:ss_cold,fs_cold,ss_low_passives fast_step:ss_cold \
	loop:ff_hot,ss_cold

CORNER ?= tt
MODEL_FIT ?= $(SIGNOFF_OUT)/spec/model/tt/ldo_fit.txt

.PHONY: netlists layout extract typ datasheet model model_test corners mc crossings ramps unit test pending

netlists: $(NETLISTS) build/netlist/ldo_core.spice

# the drawn core's schematic for LVS and for runs with --schematic: its level and its five leaves
build/netlist/ldo_core.spice: netlist/ldo_core.spice build/netlist/ldo_ea.spice build/netlist/ldo_gain.spice \
		build/netlist/ldo_comp.spice build/netlist/ldo_clamp.spice build/netlist/ldo_fast.spice
	cat $^ > $@

# xschem can exit without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# the core drawn by its Magic script; a Tcl error leaves no .mag
layout: $(LAYOUT)

$(LAYOUT): layout/ldo_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null > build/layout/ldo_core.log 2>&1
	@test -s $@ || { cat build/layout/ldo_core.log; echo "no layout"; exit 1; }
	@grep '^ldo_core:' build/layout/ldo_core.log

# DRC, LVS, extraction and the core's own row, then the whole regulator at typical on the extracted core
extract: netlists layout
	signoff run $(CORE_CONFIG)
	@python3 -c "import json; f = json.load(open('build/signoff/ldo_core/report.json'))['figures']; \
		print('ldo_core: %.0f um2, wiring %.0f fF' % (f['ldo_core.area_um2'], f['ldo_core.wiring_fF']))"
	signoff sim $(CONFIG) function --corner tt --out build/extract

# committed plot of the drawn core, made by layout/plot.py
doc/ldo_core_layout.png: layout/plot.py $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py build/layout/ldo_core.gds $(LYP) $@

# the function bench at typical, and a plot of its run
typ: netlists layout
	signoff sim $(CONFIG) function --corner tt --out build/typ
	python3 doc/datasheet.py --function build/typ/spec/function/tt --png build/typ/function_tt.png

# The datasheet benches at the three corners, then doc/datasheet.rst and its plots from them and from the
# latest signoff run in $(SIGNOFF_OUT). Every bench runs even after a failure, the document is written
# with what ran, and the target fails at the end if a bench did. DATASHEET_BENCHES= only rewrites the
# document from the runs already in $(DATASHEET_OUT).
datasheet: netlists layout
	@mkdir -p $(DATASHEET_OUT); failed=""; \
	for bench in $(DATASHEET_BENCHES); do \
		echo "$(DATASHEET_OUT): $$bench"; \
		signoff sim $(DATASHEET) $$bench --corner tt,ss_cold,ff_hot -j $(SIM_CORES) --out $(DATASHEET_OUT)/$$bench \
			> $(DATASHEET_OUT)/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	done; \
	python3 doc/datasheet.py --signoff $(SIGNOFF_OUT) --core-report $(CORE_REPORT) --benches $(DATASHEET_OUT) \
		--netlists build/netlist --out doc/datasheet.rst || exit 1; \
	test -z "$$failed" || { echo "failed:$$failed, see $(DATASHEET_OUT)/BENCH.log"; exit 1; }

# The model fitted at one corner from block runs, then run in Icarus Verilog and Verilator against the
# transistors. The fit file lands in build/model/spec/model/$(CORNER)/ldo_fit.txt.
model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# the model's own testbench and its power-up test, on the typical fit of the latest signoff run
model_test:
	tests/model/run.sh $(MODEL_FIT) build/model_test

corners: netlists layout
	signoff run $(CONFIG) --only spec

# Runs signoff sim for every BENCH:CORNERS entry of $(3) on configuration $(1), with extra options $(4),
# logging each to $(2)/BENCH.CORNERS.log. Every run is made even after a failure, and the target fails at
# the end if any did.
define sim_set
	@mkdir -p $(2); failed=""; \
	for run in $(3); do \
		bench=$${run%%:*}; corners=$${run#*:}; log=$(2)/$$bench.$$corners.log; \
		echo "$(2): $$bench $$corners"; \
		signoff sim $(1) $$bench --corner $$corners $(4) -j $(SIM_CORES) --out $(2)/$$bench/$$corners \
			> $$log 2>&1 || failed="$$failed $$bench.$$corners"; \
		grep '^row ' $$log || echo "no row printed, see $$log"; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }
endef

# Each bench runs at the corners of its rows in benches/mc.toml. They are named again here to keep the
# bench's other rows off the corners that file adds.
mc: netlists layout
	$(call sim_set,$(MC),build/mc,$(MC_RUNS))

# Rows keep their own sweeps of temperature, VIN and VDDL, so each crossing point is among the runs of its
# corner.
crossings: netlists layout
	$(call sim_set,$(CROSSINGS),build/crossings,$(foreach b,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(b):%)),--samples 0)

# Power-up on VIN ramps of 3 us to 1 ms at both load ends, at the sign-off corners and the crossings.
ramps: netlists layout
	$(call sim_set,$(RAMPS),build/ramps,$(RAMP_CORNERS:%=ramps:%))

unit:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit netlists layout pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	$(MAKE) model_test
