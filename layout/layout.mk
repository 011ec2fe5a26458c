MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot centroids

layout: build/layout/sahla_core.gds

# signoff/sahla_core.toml judges the built gds
signoff: layout

# magic exits 0 after a script error, so the script exits 1 itself and the gds is checked here
build/layout/sahla_core.gds: layout/sahla_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >sahla_core.log 2>&1 \
		|| { tail -20 sahla_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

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
