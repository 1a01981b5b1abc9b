PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt

# A recipe that fails after writing its target (the coil script plots after it writes the model) must not leave
# the target behind as up to date.
.DELETE_ON_ERROR:

.PHONY: all python-packages netlists coil layout test lock plots bringup clean osc-tables logic flow model-crossings crossings \
  cp-terms

all: python-packages netlists coil layout

# PYTHON PACKAGES
# The packages of requirements.txt, installed once for each change of the list, so that `make lock` and `make test`
# work on a fresh machine.
python-packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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

build/spice/pll_coil.spice: model/coil.py model/tank.toml | build/python-packages.stamp
	@mkdir -p build/spice doc/plots
	$(PYTHON) -m model.coil --out $@ --plot doc/plots/coil_fom.png

# BANK LAYOUT
# Magic draws the bank with the kit's generators; KLayout then adds the EXTBlock layer that Magic leaves off rppd.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pll_bank.gds build/layout/pll_bank.spice

build/layout/pll_bank.gds: layout/pll_bank.tcl layout/finish_gds.py | build/python-packages.stamp
	@mkdir -p build/layout
	rm -f build/layout/pll_bank_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pll_bank.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/finish_gds.py build/layout/pll_bank_magic.gds $@

# signoff's own extraction, with each switch's fingers merged back into one multi-finger device, which is what
# the benches simulate
build/layout/pll_bank.spice: build/layout/pll_bank.gds build/cells/pll_bank.spice layout/merge_fingers.py | build/python-packages.stamp
	signoff extract signoff/bank.toml pll_bank -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/pll_bank.spice $@

# PLOTS
# Both runs take minutes of CPU; the lock transient comes from a settling run at typical.
plots: doc/plots/vco_tuning.png doc/plots/lock_transient.png doc/plots/loop_agreement.png doc/plots/bank_layout.png \
  doc/plots/phase_noise.png

doc/plots/bank_layout.png: build/layout/pll_bank.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py build/layout/pll_bank.gds $@

doc/plots/vco_tuning.png: benches/vco_curves.py benches/vco.py spice/pll_osc.spice build/spice/pll_coil.spice $(NETLISTS) \
  build/layout/pll_bank.spice
	$(PYTHON) benches/vco_curves.py

# The whole transistor settling run at typical on the extracted bank; its figures are kept in loop_whole.txt
doc/plots/lock_transient.png doc/plots/loop_agreement.png &: benches/loop.py benches/plot_lock.py spice/pll_core.spice \
  spice/pll_div16.spice spice/pll_osc.spice $(NETLISTS) build/layout/pll_bank.spice build/spice/pll_coil.spice
	@mkdir -p build/work/plots
	SIGNOFF_CORNER=tt SIGNOFF_DIR=build/work/plots $(PYTHON) benches/loop.py > build/work/plots/loop_whole.txt
	$(PYTHON) benches/plot_lock.py build/work/plots/loop_settle doc/plots/lock_transient.png \
	  --title "whole transistor settling run, tt, extracted bank"
	$(PYTHON) benches/plot_lock.py build/work/plots/loop_settle doc/plots/loop_agreement.png --compare \
	  --title "phase step at tt: model and whole transistor run (extracted bank)"

# The model bench at typical with its noise runs; the figures are kept in phase_noise.txt
doc/plots/phase_noise.png: benches/model_bench.py benches/osc_noise.py benches/block_noise.py model/noise.py model/loop.py \
  spice/pll_osc.spice spice/pll_div16.spice $(NETLISTS) build/layout/pll_bank.spice build/spice/pll_coil.spice
	@mkdir -p build/work/plots
	SIGNOFF_CORNER=tt SIGNOFF_DIR=build/work/plots $(PYTHON) benches/model_bench.py --noise-plot $@ \
	  > build/work/plots/phase_noise.txt

# LOOP BRING-UP
# Stand-ins first, then the transistor cells one at a time. With the stand-in oscillator the preset is fixed.
bringup: all
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural pfd,cp,osc --preset 16,9,0.6,280 --settle-cycles 140
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural cp,osc --preset 16,9,0.6,280 --settle-cycles 140
	SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --behavioural osc --preset 16,9,0.6,280 --settle-cycles 140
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

# LOGIC FLOW
# The stock ORFS flow on pll_ctrl on two cores; the run lands in build/work/flow.
flow:
	$(PYTHON) benches/flow.py

# BLOCK CROSSINGS
# Each block's shortest bench at the crossings of process, supply, temperature and passives, and the oscillator
# with half the coil's R_s, two runs at a time. About an hour of CPU; the table lands in build/crossings.md,
# failed rows too.
crossings: all
	$(PYTHON) benches/crossings.py

# LOOP MODEL AT THE GAIN TRIM'S CROSSINGS
# ss, 105 C, res bcs has the widest V_hi - V_lo and ff, -40 C, res wcs the narrowest. About 10 min of CPU
# each; the figures land in build/crossings/model_<crossing>.txt, a failed run too.
MODEL_CROSSINGS := ss_hot_resbcs ff_cold_reswcs
model_ss_hot_resbcs := SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=105 SIGNOFF_RES=bcs
model_ff_cold_reswcs := SIGNOFF_PROCESS=ff SIGNOFF_VDD=1.26 SIGNOFF_TEMP=-40 SIGNOFF_RES=wcs

model-crossings: all
	$(MAKE) -j2 $(MODEL_CROSSINGS:%=model-crossing-%)

model-crossing-%:
	@mkdir -p build/crossings
	SIGNOFF_CORNER=$* $(model_$*) SIGNOFF_CAP=typ SIGNOFF_HBT=typ SIGNOFF_DIR=build/work/model_$* \
	  $(PYTHON) benches/model_bench.py > build/crossings/model_$*.txt 2>&1; \
	  status=$$?; cat build/crossings/model_$*.txt; exit $$status

# PUMP STATIC ERROR BY TERM
# The dump buffer's offset over 0.35 V to vdd - 0.35 V, and the static error at code 0 split into buffer, switch
# charge and mismatch, at tt and at the slow corner's process and passives at -40 C and 1.14 V. A few minutes of CPU.
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SLOW_COLD := SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs SIGNOFF_HBT=typ

cp-terms: netlists
	$(PYTHON) benches/run_deck.py benches/tb_cp_buffer.sp --corner tt --cells pll_cp pll_bias --include $(STDCELLS)
	$(SLOW_COLD) $(PYTHON) benches/run_deck.py benches/tb_cp_buffer.sp --corner slow_cold --cells pll_cp pll_bias \
	  --include $(STDCELLS)
	$(PYTHON) benches/cp_terms.py tt
	$(PYTHON) benches/cp_terms.py slow_cold

clean:
	rm -rf build
