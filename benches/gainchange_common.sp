.param tick=244.140625n

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor at 50 mV, full scale at gain 8, its common mode set by the deck that includes this one
vsensor sensor 0 0.05
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 {sensorcm}
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain 4 asked for at 6.05 us, gain 8 at 16.05 us (both pin bits at once) and gain 2 again at
* 26.05 us, away from the clock edges
vtick tick 0 pulse(0 {vdig} 0 2n 2n {tick/2-2n} {tick})
vreset reset 0 pwl(0 0 0.5u 0 0.502u {vdig})
vgain1 gain1 0 pwl(0 0 16.05u 0 16.052u {vdig} 26.05u {vdig} 26.052u 0)
vgain0 gain0 0 pwl(0 0 6.05u 0 6.052u {vdig} 16.05u {vdig} 16.052u 0)
alogicin [tick reset gain1 gain0] [logictick logicreset logicgain1 logicgain0] logic_input
acontrol [logictick logicreset logicgain1 logicgain0] [logicsel2b logicsel4 logicsel8 logicready] gainctl
alogicout [logicsel2b logicsel4 logicsel8 logicready] [drive2b drive4 drive8 ready] logic_output
.model logic_input adc_bridge in_low={vdig/2} in_high={vdig/2}
.model logic_output dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
xinverter2 drive2b 0 0 vdig vdig sel2 sky130_fd_sc_hd__inv_2
xbuffer4 drive4 0 0 vdig vdig sel4 sky130_fd_sc_hd__buf_2
xbuffer8 drive8 0 0 vdig vdig sel8 sky130_fd_sc_hd__buf_2

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
save voutp voutn sel2 sel4 sel8 ready vdig

tran 5n 36u 0 10n
let output = v(voutp)-v(voutn)

* time after the pin changes until the output stays within 0.1 % of the 0.8 V full scale
meas tran final4 find output at=15.9u
meas tran final8 find output at=25.9u
meas tran final2 find output at=35.9u
let error4 = abs(output-final4)
let error8 = abs(output-final8)
let error2 = abs(output-final2)
meas tran leave4 when error4=0.8m cross=last from=6.05u to=15.9u
meas tran leave8 when error8=0.8m cross=last from=16.05u to=25.9u
meas tran leave2 when error2=0.8m cross=last from=26.05u to=35.9u
meas tran make4 when v(sel4)={vdig/2} rise=1
meas tran break2 when v(sel2)={vdig/2} fall=1
meas tran ready4 when v(ready)={vdig/2} rise=1 td=6.05u
meas tran ready8 when v(ready)={vdig/2} rise=1 td=16.05u
meas tran ready2 when v(ready)={vdig/2} rise=1 td=26.05u

* excursion past the final value while the taps change: up at the first two changes, down at the last
meas tran peak4 max output from=6.05u to=15.9u
meas tran peak8 max output from=16.05u to=25.9u
meas tran peak2 min output from=26.05u to=35.9u
let past = max(max(peak4-final4, peak8-final8), final2-peak2)
let change_overshoot_pct = max(past, 0)/0.8*100

let change_gain_error_g4_pct = 100*(final4/(4*0.05)-1)
let change_gain_error_g8_pct = 100*(final8/(8*0.05)-1)
let change_gain_error_g2_pct = 100*(final2/(2*0.05)-1)
let change_settle_us = max(max(leave4-6.05u, leave8-16.05u), leave2-26.05u)*1e6
let change_ready_us = max(max(ready4-6.05u, ready8-16.05u), ready2-26.05u)*1e6
let ready_margin_us = min(min(ready4-leave4, ready8-leave8), ready2-leave2)*1e6
let overlap_us = (break2-make4)*1e6
echo "change_settle_us = $&change_settle_us"
echo "change_ready_us = $&change_ready_us"
echo "ready_margin_us = $&ready_margin_us"
echo "overlap_us = $&overlap_us"
echo "change_overshoot_pct = $&change_overshoot_pct"
echo "change_gain_error_g4_pct = $&change_gain_error_g4_pct"
echo "change_gain_error_g8_pct = $&change_gain_error_g8_pct"
echo "change_gain_error_g2_pct = $&change_gain_error_g2_pct"
.endc
