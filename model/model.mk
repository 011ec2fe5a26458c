OPENVAF ?= openvaf

.PHONY: model model-sweeps

model: build/model/sahla_ota.osdi

build/model/sahla_ota.osdi: model/sahla_ota.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# THD against amplitude, frequency and gain on the model at tt and ss_cold, into
# build/model/thd_sweep_tt.csv and build/model/thd_sweep_ss_cold.csv (outside CI)
model-sweeps: netlist layout python
	signoff sim signoff/sahla.toml model_sweeps --corner tt,ss_cold
