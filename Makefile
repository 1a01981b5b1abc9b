PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt

.PHONY: all netlists coil test lock plots bringup clean osc-tables logic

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

# PLOTS
# Both runs take minutes of CPU; the lock transient comes from a settling run at typical.
plots: doc/plots/vco_tuning.png doc/plots/lock_transient.png

doc/plots/vco_tuning.png: benches/vco_curves.py benches/vco.py spice/pll_osc.spice build/spice/pll_coil.spice $(NETLISTS)
	$(PYTHON) benches/vco_curves.py

doc/plots/lock_transient.png: benches/loop.py benches/plot_lock.py $(NETLISTS) build/spice/pll_coil.spice
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py
	$(PYTHON) benches/plot_lock.py build/work/tt/settle $@ --title "settling run, tt, schematic"

# LOOP BRING-UP
# Stand-ins first, then the transistor cells one at a time
bringup: all
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural pfd,cp,osc
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural cp,osc
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural osc
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py

test: all
	$(PYTHON) -m pytest -q tests

lock: all
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# OSCILLATOR TABLES FOR THE LOGIC BENCH
# One vco bench run a corner, about 4 min of CPU each, so the three corners run side by side.
OSC_CORNERS := tt slow fast

osc-tables: all
	$(MAKE) -j3 $(OSC_CORNERS:%=osc-table-%)

osc-table-%:
	SIGNOFF_CORNER=$* SIGNOFF_DIR=build/work/osc_table_$* $(PYTHON) benches/osc_table.py --corner $*

logic:
	$(PYTHON) benches/logic.py

clean:
	rm -rf build
