# UVULA-TICK build.
#   make loop   the main job: set-up, netlists, the typical closed-loop lock run at transistor level
#               (benches/loop.py, the same length as under signoff); prints its lock figures and writes
#               docs/lock_transient.png and docs/step_response.png
#   make test   set-up, netlists, the logic for d_cosim, and every pytest test
#   make all    netlists every leaf cell (xschem), compiles the logic for ngspice's d_cosim and builds
#               each drawn cell's layout (layout/CELL.tcl, Magic) into build/layout/CELL.gds
#   make flow   the logic (uvula_ctrl) through the kit's stock OpenROAD flow to a routed, finished block
#               on one thread (flow/flow.sh, flow/config.mk, flow/constraint.sdc), into build/flow
#   make pump-pair  the pump bench at each corner on the pump as designed and on a copy without its
#               charge-removal transistors (tests/cases/no_charge_removal.patch); prints both figures
#   make detector-transfer  the detector-and-pump charge a cycle through zero at every corner and
#               temperature end (benches/pump.py --transfer); prints the zero, the slopes near and far
#               from it and how far the switches' gates came to their rails
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# every leaf cell is an xschem schematic, edited as the source
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))

.PHONY: all venv netlist rtl layout test loop flow pump-pair detector-transfer readme clean
all: netlist rtl layout

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.done

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -r -x -q --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# every drawn cell is a short Magic script for that one block, layout/CELL.tcl; Magic runs it in
# build/layout, where it saves CELL.mag and writes CELL.gds (never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# and tools/pex.py extracts it for simulation into build/pex/CELL.spice (capacitance only, parallel
# fingers merged: the netlist that signoff is handed as the cell's extraction)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PEXS := $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/*.tcl))
layout: $(LAYOUTS) $(PEXS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@ (see build/layout/$*.log)"; exit 1; }
	$${PYTHON_EXE:?PYTHON_EXE (a python with the klayout module) is not set} tools/gds_extblock.py $@

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice tools/pex.py
	python3 tools/pex.py $* $< build/xschem/$*.spice $@

-include tools/cosim.mk
rtl: $(COSIM_TARGETS)

test: venv all
	$(PYTHON) -m pytest -q tests

loop: venv all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop.py loop --corner typical --dir build/sim/loop.typical
	$(PYTHON) tools/plot_lock.py build/sim/loop.typical docs/lock_transient.png \
	  "loop bench, typical corner, transistors (schematic), make loop"
	$(PYTHON) tools/plot_step.py build/sim/loop.typical docs/step_response.png \
	  "output time error after the start, typical corner: transistors (schematic) and model"

flow:
	bash flow/flow.sh

# the charge-removal transistors' effect, measured: the pump bench (no mismatch, every code of the logic's
# band-to-icp table, the worst of its three holds) at each corner on the cells' schematics as designed and
# on a copy without the pump's charge-removal transistors, the two runs of a corner side by side
PAIR := build/sim/pump-pair
PAIR_CORNERS := typical slow fast
pump-pair: venv netlist
	rm -rf $(PAIR) && mkdir -p $(PAIR)/cells
	cp build/xschem/pfd.spice build/xschem/cp.spice build/xschem/lpf.spice build/xschem/bias.spice build/xschem/vtmon.spice $(PAIR)/cells/
	patch -s -p1 -d $(PAIR)/cells < tests/cases/no_charge_removal.patch
	@for c in $(PAIR_CORNERS); do \
	  echo "pump bench at $$c, with and without the charge-removal transistors (logs in $(PAIR))"; \
	  $(PYTHON) benches/pump.py --corner $$c --rundir $(PAIR)/with.$$c > $(PAIR)/with.$$c.log 2>&1 & w=$$!; \
	  $(PYTHON) benches/pump.py --corner $$c --rundir $(PAIR)/without.$$c --cells $(PAIR)/cells \
	    > $(PAIR)/without.$$c.log 2>&1 & o=$$!; \
	  wait $$w; rw=$$?; wait $$o; ro=$$?; \
	  [ $$rw = 0 ] || { echo "pump bench failed at $$c with them: $(PAIR)/with.$$c.log"; exit 1; }; \
	  [ $$ro = 0 ] || { echo "pump bench failed at $$c without them: $(PAIR)/without.$$c.log"; exit 1; }; \
	done
	@for c in $(PAIR_CORNERS); do for v in with without; do \
	  awk -v c=$$c -v v=$$v '/^icp [0-9]+, v.*zero-charge offset/ {z[$$2] = z[$$2] " " $$(NF-1)} \
	    /^icp [0-9]+: worst/ {k = $$2; sub(/:/, "", k)} \
	    /^static_phase_error_ps =/ {printf "%-8s %-8s icp %s %+8.2f ps (vtlo, vmid, vthi:%s ps)\n", c, v, k, $$3, z[k ","]}' \
	    $(PAIR)/$$v.$$c.log; done; done

# the detector-and-pump transfer through zero: the pump bench's --transfer (no mismatch, every code of the
# logic's band-to-icp table, the output held at vmid) at each corner at its own temperature and at the
# other temperature end(s), seven runs side by side (one ngspice process each), on the cells as signoff
# simulates them (the pump and the bias cell extracted, build/pex); prints each run's summary line
XFER := build/sim/detector-transfer
XFER_PINS := -300 -150 -60 -30 -15 0 15 30 60 150 300
XFER_RUNS := typical:27 typical:-40 typical:105 slow:105 slow:-40 fast:-40 fast:105
detector-transfer: venv all
	rm -rf $(XFER) && mkdir -p $(XFER)/cells
	cp build/xschem/pfd.spice build/xschem/lpf.spice build/xschem/vtmon.spice build/pex/cp.spice build/pex/bias.spice $(XFER)/cells/
	@pids=""; for r in $(XFER_RUNS); do c=$${r%%:*}; t=$${r##*:}; \
	  $(PYTHON) benches/pump.py --corner $$c --temp $$t --cells $(XFER)/cells --rundir $(XFER)/$$c.$$t \
	    --transfer $(XFER_PINS) > $(XFER)/$$c.$$t.log 2>&1 & pids="$$pids $$!"; done; \
	st=0; for pid in $$pids; do wait $$pid || st=1; done; \
	for r in $(XFER_RUNS); do c=$${r%%:*}; t=$${r##*:}; \
	  grep -q ': zero ' $(XFER)/$$c.$$t.log || { echo "no transfer at $$c, $$t C: $(XFER)/$$c.$$t.log"; st=1; }; \
	  sed -n "s/^transfer \(icp [0-9]*\) .*: zero /$$c, $$t C, \1: zero /p" $(XFER)/$$c.$$t.log; done; exit $$st

readme: venv
	$(PYTHON) tools/readme_table.py build/signoff/pll/report.json README.md

clean:
	rm -rf build
