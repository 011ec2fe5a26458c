MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# one script a drawn cell; layout/sahla.tcl assembles the leaf cells' gds into the IP
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/sahla_*.tcl))
ASSEMBLED := $(patsubst layout/%.tcl,%,$(wildcard layout/sahla.tcl))

.PHONY: layout layout-plot centroids

layout: $(DRAWN:%=build/layout/%.gds) $(ASSEMBLED:%=build/layout/%.gds)

# the signoff configurations judge the built gds
signoff: layout

# magic exits 0 after a script error, so each script exits 1 itself and the gds is checked here
build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/sahla.gds: $(DRAWN:%=build/layout/%.gds)

layout-plot: doc/sahla_core_layout.png

doc/sahla_core_layout.png: build/layout/sahla_core.gds build/layout/sahla_core.ext layout/plot.py layout/centroids.py | $(VENV)/ready
	$(PYTHON_EXE) layout/plot.py build/layout/sahla_core.gds build/layout/sahla_core.ext $@

# centroids of the matched devices, from Magic's extraction of the built gds
centroids: build/layout/sahla_core.ext python
	python3 layout/centroids.py $<

build/layout/sahla_core.ext: build/layout/sahla_core.gds layout/extract.tcl
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) </dev/null >extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-plot: doc/sahla_layout.png

doc/sahla_layout.png: build/layout/sahla.gds layout/plot.py | $(VENV)/ready
	$(PYTHON_EXE) layout/plot.py build/layout/sahla.gds $@
