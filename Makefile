# ============================================================================
# Makefile          goslope build, simulation and test
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/goslope.toml

BLOCKS   := csa disc rundown_cmp wilk_ctrl inject
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlist sim test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and one undo buffer in memory so
# that parallel runs do not clash
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.log; exit 1; }

sim: netlist
	signoff sim $(CONFIG) pulse --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: netlist pytest signoff

clean:
	rm -rf build
