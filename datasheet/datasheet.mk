DATASHEET_RUNS := build/datasheet
SIGNOFF_VALUES ?= build/signoff/sahla/spec/values.csv

.PHONY: datasheet

# the table reads the last whole sign-off run (SIGNOFF_VALUES); the curves come from runs of their own
datasheet: netlist cosim layout model python
	@test -s $(SIGNOFF_VALUES) || { echo "no $(SIGNOFF_VALUES): run make signoff first"; exit 1; }
	rm -rf $(DATASHEET_RUNS)
	@mkdir -p $(DATASHEET_RUNS)
	for bench in ac noise step; do \
		signoff sim signoff/sahla.toml $$bench --out $(DATASHEET_RUNS)/$$bench >$(DATASHEET_RUNS)/$$bench.log || exit 1; \
	done
	signoff sim signoff/sahla.toml model_sweeps --corner tt,ss_cold --out $(DATASHEET_RUNS)/model_sweeps \
		>$(DATASHEET_RUNS)/model_sweeps.log
	python3 datasheet/generate.py figures $(DATASHEET_RUNS) doc
	python3 datasheet/generate.py table $(SIGNOFF_VALUES) doc/characteristics.rst
