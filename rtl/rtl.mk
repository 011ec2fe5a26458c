LOGIC_RTL := rtl/sahla_gainctl.sv

.PHONY: logic cosim

logic: build/logic/sahla_gainctl.lint build/logic/gainctl_bench.vvp build/logic/gainctl_reset.vvp

build/logic/sahla_gainctl.lint: $(LOGIC_RTL)
	@mkdir -p $(@D)
	verilator --lint-only -Wall $<
	yosys -q -e '.*' -p "read_slang $<; synth -top sahla_gainctl"
	echo "written by make logic: verilator and yosys read $< without warning" > $@

build/logic/gainctl_bench.vvp: $(LOGIC_RTL) benches/gainctl_model.sv benches/gainctl_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s gainctl_bench -o $@ $^

build/logic/gainctl_reset.vvp: $(LOGIC_RTL) benches/gainctl_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s gainctl_reset -o $@ $^

# the logic as ngspice's d_cosim runs it in the function and gain-change benches
cosim: build/logic/gainctl_cosim.vvp

signoff: cosim

build/logic/gainctl_cosim.vvp: $(LOGIC_RTL) benches/gainctl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s gainctl_cosim -o $@ $^
