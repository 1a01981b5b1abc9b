PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt

.PHONY: all netlists coil test lock clean

all: netlists coil

netlists: $(NETLISTS)

# LEAF NETLISTS
# Several xschem runs may start in one second under make -j, so each keeps its undo in memory.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@"; rm -f $@; exit 1; }

# COIL
coil: build/spice/pll_coil.spice

build/spice/pll_coil.spice: model/coil.py model/tank.toml
	@mkdir -p build/spice doc/plots
	$(PYTHON) -m model.coil --out $@ --plot doc/plots/coil_fom.png

test: all
	$(PYTHON) -m pytest -q tests

lock: all
	signoff sim signoff/pll.toml loop --corner $(CORNER)

clean:
	rm -rf build
