# ============================================================================
# Makefile          goslope build, simulation and test
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON   ?= python3
CONFIG   := signoff/goslope.toml

BLOCKS   := bias csa shaper disc wilkinson rundown_cmp wilk_ctrl inject restore ref_split thr_bus thr_dac
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all deps netlist rtl layout layout-plot dac-plot plots tables model-records flow sim test pytest signoff crossings offset-cold noise-split clean

all: netlist rtl

netlist: $(NETLISTS)

rtl: build/rtl/selftest_cosim.vvp

layout: build/layout/wilkinson.gds

# xschem needs its own folder under HOME, and one undo buffer in memory so
# that parallel runs do not clash
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.log; exit 1; }

# Magic writes the generated device cells beside the top cell, and goes on
# after a Tcl error, so its outputs are removed first and checked after
build/layout/wilkinson.gds build/layout/wilkinson.mag &: layout/wilkinson.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/wilkinson.tcl) < /dev/null > wilkinson.log 2>&1
	@if grep -q "^Error\|invalid command\|can't read\|wrong # args" $(@D)/wilkinson.log; then \
	    cat $(@D)/wilkinson.log; exit 1; fi
	@test -s $(@D)/wilkinson.gds -a -s $(@D)/wilkinson.mag || \
	    { echo "magic wrote no layout"; cat $(@D)/wilkinson.log; exit 1; }

# picture of the drawn core for the datasheet, committed
PYTHON_EXE ?= python3

layout-plot: build/layout/wilkinson.gds
	$(PYTHON_EXE) doc/plot_layout.py $< doc/wilkinson_layout.png

# the DAC's transfer and DNL at tt, committed
DAC_RUN := build/signoff/octal.sim.dac/spec/dac/tt

dac-plot: deps netlist rtl layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/octal.toml dac --corner tt
	PYTHONPATH=. $(PYTHON) doc/plot_dac.py --run-folder $(DAC_RUN) --out doc/dac_transfer.png --run $(RUN_ID)

# self-test logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# datasheet curves from fresh runs at tt, committed
RUN_ID ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

plots: deps netlist rtl layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) linearity --corner tt
	signoff sim $(CONFIG) noise --corner tt --at temp=-40,0,27,70,105
	PYTHONPATH=. $(PYTHON) doc/plots.py --linearity build/signoff/goslope.sim.linearity/spec/linearity/tt \
	    --noise build/signoff/goslope.sim.noise/spec/values.csv --out doc --run $(RUN_ID)

# tables of results for the README and the datasheet, from the last
# `make signoff` (or CI) run, pasted into both
VALUES  := build/signoff/goslope/spec/values.csv
SOURCES := --netlist "schematic blocks, extracted core" \
           --source "model_agreement=model against the schematic blocks and extracted core" \
           --source "logic_bench=Icarus, around the model" --source "logic_reset=Icarus" \
           --source "setup_slack=OpenROAD flow, routed" --source "hold_slack=OpenROAD flow, routed" \
           --source "route_violations=OpenROAD flow, routed"

tables:
	@mkdir -p build/doc
	$(PYTHON) doc/results_table.py $(VALUES) $(CONFIG) --run $(RUN_ID) $(SOURCES) > build/doc/results.md
	$(PYTHON) doc/results_table.py $(VALUES) $(CONFIG) --run $(RUN_ID) $(SOURCES) --range --rst \
	    > build/doc/results.rst

# Python packages of the measurements and their tests
deps: build/.deps

build/.deps:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@touch $@

# self-test logic for d_cosim in the selftest bench
build/rtl/selftest_cosim.vvp: rtl/selftest_cosim.sv rtl/selftest.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

sim: deps netlist rtl layout
	signoff sim $(CONFIG) pulse --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist rtl layout
	signoff run $(CONFIG)
	signoff run signoff/wilkinson.toml
	signoff run signoff/octal.toml

test: netlist rtl layout pytest signoff

# runs outside CI, recorded in doc/crossings.rst
CROSSINGS        := cold_passives_low hot_low_supply tt_passives_high hot_passives_high
CROSSING_BENCHES := pulse startup linearity selftest csa_op csa_loop shaper_loop holder_loop gm_loop \
                    overload selftest_return shaper_reset_loop

# one job a bench, each bench over the four corners (make -j4 crossings)
crossings: $(CROSSING_BENCHES:%=crossing-%)

crossing-%: deps netlist rtl layout
	@for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $* --corner $$corner | head -1; \
	done

# ENC at tt and 105 C split by source, for the datasheet
NOISE_RUN := build/signoff/goslope.sim.noise/spec/noise/tt_temp_105.0

noise-split: deps netlist rtl layout
	signoff sim $(CONFIG) noise --corner tt --at temp=105
	$(PYTHON) -m goslope.noise $(NOISE_RUN)

offset-cold: deps netlist rtl layout
	signoff sim $(CONFIG) offset --corner slow_cold --samples 100

clean:
	rm -rf build

# model runs too long for CI, recorded in doc/model_records.rst; the model
# takes this run's own block fits at tt
MODEL_RUN := build/signoff/goslope.sim.model/spec/model/tt

model-records: deps netlist rtl layout
	signoff sim $(CONFIG) model --corner tt
	@test -s $(MODEL_RUN)/model_params.svh || { echo "the model bench wrote no fits"; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -I $(MODEL_RUN) -o build/model/records.vvp model/records_tb.sv model/goslope.sv
	vvp -n build/model/records.vvp | tee build/model/records.log
	@grep -q "^rate: *1000 kHz" build/model/records.log || { echo "the model records did not finish"; exit 1; }
