source /opt/signoff/sdc.tcl

# the adc's conversion clock is 4.096 MHz, and 20 ns leaves room for a faster one
create_clock -name clock -period 20 [get_ports clock]
set_clock_uncertainty -setup 0.25 [get_clocks clock]
set_clock_uncertainty -hold 0.1 [get_clocks clock]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clock gain[*] reset_n}]

# switch drivers and the adc's control logic
set_load 0.01 [get_ports {sel2 sel4 sel8 ready}]

set outside [at_mean_arrival clock]
set_output_delay {*}$outside -max 4 [get_ports {sel2 sel4 sel8 ready}]
set_output_delay {*}$outside -min 0 [get_ports {sel2 sel4 sel8 ready}]

# The gain bits change at any time and reach only the first stage of their synchroniser, so they
# have no hold check, and their setup check is replaced by a bound on the delay to that stage.
# Their skew needs no other bound: the third stage takes both bits together once two successive
# samples agree, which rejects an intermediate code that lasts up to one clock period.
set_input_delay -clock clock 0 [get_ports {gain[*]}]
set_max_delay 2 -ignore_clock_latency -from [get_ports {gain[*]}]
set_false_path -hold -from [get_ports {gain[*]}]

# reset_n asserts and releases at any time. On the first edge after its release only the first
# stages of the two synchronisers load a value other than their reset value, and the state machine
# waits for the reset synchroniser, so recovery and removal are replaced by a bound on the delay.
set_input_delay -clock clock 0 [get_ports reset_n]
set_max_delay 2 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
