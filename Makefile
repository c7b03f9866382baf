# UVULA-TICK build.
#   make loop   the main job: set-up, netlists, the full typical closed-loop lock run (benches/loop.py,
#               1.3 us simulated, 2 to 3.5 hours of one core); prints its lock figures and writes
#               docs/lock_transient.png
#   make test   set-up, netlists, the logic for d_cosim, and every pytest test
#   make all    netlists every leaf cell (xschem) and compiles the logic for ngspice's d_cosim
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

DRAW := $(wildcard xschem/draw/*.py)
CELLS := $(patsubst xschem/draw/%.py,%,$(DRAW))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all venv sch netlist rtl test loop readme clean
all: netlist rtl

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.done

# The schematics are committed; `make sch` draws them again from their descriptions in xschem/draw.
sch:
	@for f in $(DRAW); do python3 $$f || exit 1; done

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -r -x -q --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

-include tools/cosim.mk
rtl: $(COSIM_TARGETS)

test: venv all
	$(PYTHON) -m pytest -q tests

loop: venv all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop.py typical build/sim/loop.typical
	$(PYTHON) tools/plot_lock.py build/sim/loop.typical docs/lock_transient.png \
	  "loop bench, typical corner, transistors (make loop)"


readme: venv
	$(PYTHON) tools/readme_table.py build/signoff/pll/report.json README.md

clean:
	rm -rf build
