settling after a gain change by the gain-control logic, track switch held closed
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gainctl_cosim.vvp"]

.param sensorcm=0.6
.include $ROOT/benches/gainchange_common.sp
.end
