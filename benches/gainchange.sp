settling after a gain change by the gain-control logic, track switch held closed
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tick=244.140625n

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor at 50 mV, full scale at gain 8
vsensor sensor 0 0.05
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain 8 asked for at 6.05 us and gain 2 again at 16.05 us, away from the clock edges
vtick tick 0 pulse(0 {vdig} 0 2n 2n {tick/2-2n} {tick})
vreset reset 0 pwl(0 0 0.5u 0 0.502u {vdig})
vgain gain 0 pwl(0 0 6.05u 0 6.052u {vdig} 16.05u {vdig} 16.052u 0)
alogicin [tick reset gain] [logictick logicreset logicgain] logic_input
acontrol [logictick logicreset logicgain] [logicsel2b logicsel8 logicready] gainctl
alogicout [logicsel2b logicsel8 logicready] [drive2b drive8 ready] logic_output
.model logic_input adc_bridge in_low={vdig/2} in_high={vdig/2}
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gainctl_cosim.vvp"]
.model logic_output dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
xinverter2 drive2b 0 0 vdig vdig sel2 sky130_fd_sc_hd__inv_2
xbuffer8 drive8 0 0 vdig vdig sel8 sky130_fd_sc_hd__buf_2

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
save voutp voutn sel2 sel8 ready vdig

tran 5n 26u 0 10n
let output = v(voutp)-v(voutn)

* time after the pin changes until the output stays within 0.1 % of the 0.8 V full scale
meas tran final_up find output at=15.9u
meas tran final_down find output at=25.9u
let error_up = abs(output-final_up)
let error_down = abs(output-final_down)
meas tran leave_up when error_up=0.8m cross=last from=6.05u to=15.9u
meas tran leave_down when error_down=0.8m cross=last from=16.05u to=25.9u
meas tran make_up when v(sel8)={vdig/2} rise=1
meas tran break_up when v(sel2)={vdig/2} fall=1
meas tran ready_up when v(ready)={vdig/2} rise=1 td=6.05u
meas tran make_down when v(sel2)={vdig/2} rise=1 td=16.05u
meas tran ready_down when v(ready)={vdig/2} rise=1 td=16.05u

* excursion past the final value while the taps change
meas tran peak_up max output from=6.05u to=15.9u
meas tran peak_down min output from=16.05u to=25.9u
let past = max(peak_up-final_up, final_down-peak_down)
let change_overshoot_pct = max(past, 0)/0.8*100

let change_gain_error_g8_pct = 100*(final_up/(8*0.05)-1)
let change_gain_error_g2_pct = 100*(final_down/(2*0.05)-1)
let change_settle_us = max(leave_up-6.05u, leave_down-16.05u)*1e6
let change_ready_us = max(ready_up-6.05u, ready_down-16.05u)*1e6
let ready_margin_us = min(ready_up-leave_up, ready_down-leave_down)*1e6
let overlap_us = (break_up-make_up)*1e6
echo "change_settle_us = $&change_settle_us"
echo "change_ready_us = $&change_ready_us"
echo "ready_margin_us = $&ready_margin_us"
echo "overlap_us = $&overlap_us"
echo "change_overshoot_pct = $&change_overshoot_pct"
echo "change_gain_error_g8_pct = $&change_gain_error_g8_pct"
echo "change_gain_error_g2_pct = $&change_gain_error_g2_pct"
.endc
.end
