CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
VENV := build/python

# measure/, model/ and datasheet/ run in a virtual environment on $(PYTHON), which sees that
# python's own packages; its bin leads PATH, so the benches' python3 post scripts run in it too
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlist python sim check test signoff crossings cases clean

all: netlist logic cosim layout model

netlist: $(NETLISTS) build/netlist/sahla_macro.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@

# the whole IP from its schematics: the reference of the macro's LVS, and the netlist that
# xschem/sahla.sym includes
build/netlist/sahla_macro.spice: spice/sahla.spice spice/sahla_amp.spice $(NETLISTS)
	cat $^ >$@

python: $(VENV)/ready

# the old environment goes first, or python3 on PATH would be its own; pip runs only where
# $(PYTHON) lacks a package (Debian's python3 refuses pip outside an environment)
$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -c 'import numpy, pytest, matplotlib' 2>/dev/null \
		|| $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	touch $@

# the function bench simulates the extracted core and runs the logic in d_cosim
sim: netlist cosim layout python
	signoff sim signoff/sahla.toml function --corner tt

test: python
	python3 -m pytest -q tests

# the drawn cells' and the IP's configurations run beside the long whole-circuit sign-off, one
# after another, and their output follows it; make fails if any of them does
CELL_CONFIGS := $(filter-out signoff/sahla.toml %.limits.toml,$(CONFIGS))

signoff: netlist python
	@mkdir -p build/signoff
	@( status=0; for config in $(CELL_CONFIGS); do signoff run $$config || status=1; done; exit $$status ) \
		>build/signoff/cells.log 2>&1 & cells=$$!; \
	signoff run signoff/sahla.toml; whole=$$?; \
	wait $$cells; drawn=$$?; \
	cat build/signoff/cells.log; \
	test $$whole -eq 0 -a $$drawn -eq 0

check: all test signoff

# the four crossings beyond the sign-off corners, outside CI; the table is written, misses too,
# before make takes the run's verdict
crossings: netlist layout python
	signoff run crossings/sahla.toml; verdict=$$?; \
	python3 crossings/table.py build/signoff/sahla-crossings doc/crossings.rst && exit $$verdict

# reference waveforms of the measurement tests, written by ngspice
cases: python
	signoff sim tests/cases/cases.toml cases --corner tt
	cp build/signoff/cases.sim.cases/spec/cases/tt/rlc_step.txt build/signoff/cases.sim.cases/spec/cases/tt/divider_noise.txt tests/cases/

clean:
	rm -rf build

include layout/layout.mk
include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include datasheet/datasheet.mk
