# Jarlo: netlists, the typical whole-loop run, and the tests.
# `make` netlists the xschem leaves and runs the typical whole-loop lock; `make test` runs the tests and sign-off.
SHELL := /bin/bash
XSCHEM ?= xschem
LEAVES := $(basename $(notdir $(wildcard xschem/jarlo_*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all venv osdi netlist loop logic flow flow-layout test pytest signoff wire2 crossings pending clean
all: venv osdi netlist loop

# Project Python (the system's python3 has no SciPy); every bench and test finds it first on PATH
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
venv: $(VENV)/.done
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest
	@touch $@

netlist: $(NETLISTS)

# The kit's BSIM-CMG with Newton voltage limiting and instance bypass (sim/osdi_limit.c), which every bench loads.
OSDI := build/osdi/bsimcmg_lim.osdi
osdi: $(OSDI)
$(OSDI): sim/osdi_limit.c
	@mkdir -p $(dir $@)
	gcc -O2 -Wall -Wextra -shared -fPIC -o $@ $< -ldl

# One xschem run a leaf; undo_type memory lets many start in the same second.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	@# xschem 3.4.7 exits 10 after a good batch netlist, so the netlist itself is checked instead.
	-@$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The whole-loop run at typical, as signoff runs it (figures printed at the end).
loop: venv osdi netlist
	signoff sim signoff/jarlo.toml loop --corner tt

# The logic's bench alone (lint, synthesis, Verilator bench, Icarus reset test): prints `failures = N`.
logic:
	tb/run.sh build/logic

# The logic's OpenROAD flow alone (flow/run.sh, one thread): prints setup_slack_ns, hold_slack_ns, drc_violations.
flow:
	flow/run.sh build/flow

# The flow, then the layout's picture doc/jarlo_ctrl_layout.png drawn by KLayout in batch from its final GDS
# (the GDS stays in build/flow).
flow-layout: flow
	$${PYTHON_EXE:-python3} flow/layout_png.py build/flow/results/asap7/jarlo_ctrl/base/6_final.gds doc/jarlo_ctrl_layout.png

pytest: venv osdi
	python3 -m pytest -q bench model flow doc

# -j 34 on the 8-core machine: the sign-off run's 49 bench runs start in the rows' order, and with 34 at once
# the whole-loop and cal runs (the longest paths, at nice 0) start at once instead of after the osc and model
# runs before them, while the osc, drift, model and quad benches' ngspice runs (nice 19, at most one a core
# through the shared slots of bench/lib/slot.sh) share the cores they leave; the rest start as runs end
# (README, "Run time"). At -j 8 the whole-loop runs started 63.5 minutes in
# (sign-off run of commit ed1442e: 121 minutes in all), at -j 12 about 59-64 (commit 0eaab56).
SIGNOFF_JOBS ?= 34
signoff: osdi netlist
	signoff run -j $(SIGNOFF_JOBS) signoff/jarlo.toml

# The doubled-wire rerun (wire = 2 on every local net, in place of layout): a release run of about the sign-off
# run's size, so .ci/run does not run it.
wire2: osdi netlist
	signoff run -j $(SIGNOFF_JOBS) sweeps/jarlo_wire2.toml

# Each block's shortest bench once at the crossings of the specification's ranges, one ngspice run at a time,
# written to notes/crossings.md (outside .ci/run: about 45 CPU minutes).
crossings: venv osdi netlist
	python3 doc/crossings.py

pending:
	@echo "== signoff/pending: not met or not built yet =="
	@cat signoff/pending

# Tests, then sign-off (its last line is the verdict; only SIGNOFF PASS is signed off), then the pending list.
test: venv osdi netlist pytest
	signoff run -j $(SIGNOFF_JOBS) signoff/jarlo.toml; rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc
