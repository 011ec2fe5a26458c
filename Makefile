CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlist sim check test signoff crossings cases clean

all: netlist logic cosim layout model

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@

sim: netlist
	signoff sim signoff/sahla.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

check: all test signoff

# the four crossings beyond the sign-off corners, outside CI; the table is written, misses too,
# before make takes the run's verdict
crossings: netlist layout
	signoff run crossings/sahla.toml; verdict=$$?; \
	$(PYTHON) crossings/table.py build/signoff/sahla-crossings doc/crossings.rst && exit $$verdict

# reference waveforms of the measurement tests, written by ngspice
cases:
	signoff sim tests/cases/cases.toml cases --corner tt
	cp build/signoff/cases.sim.cases/spec/cases/tt/rlc_step.txt build/signoff/cases.sim.cases/spec/cases/tt/divider_noise.txt tests/cases/

clean:
	rm -rf build

include layout/layout.mk
include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include datasheet/datasheet.mk
