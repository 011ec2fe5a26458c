whole circuit with the ADC running, sensor levels and changes among the three gains by the gain-control logic
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=3.90625u clock=0.9375u tick=244.140625n

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg, its levels changing 2 us into a period while the capacitors are reset
vsensor sensor 0 pwl(0 0.15 18.5625u 0.15 18.5725u -0.18 34.1875u -0.18 34.1975u 0.08
+ 49.8125u 0.08 49.8225u -0.09 57.625u -0.09 57.635u 0.04 73.25u 0.04 73.26u -0.045
+ 88.875u -0.045 88.885u 0.12)
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain-control logic on the conversion clock, 16 ticks a conversion, released from reset at 0.5 us
* the gain pin asks for gain 4 at 34.1 us, gain 8 at 57.5 us (both bits at once) and gain 2 at
* 88.7 us, each while the ADC converts
vtick tick 0 pulse(0 {vdig} 0 2n 2n {tick/2-2n} {tick})
vreset reset 0 pwl(0 0 0.5u 0 0.502u {vdig})
vgain1 gain1 0 pwl(0 0 57.5u 0 57.502u {vdig} 88.7u {vdig} 88.702u 0)
vgain0 gain0 0 pwl(0 0 34.1u 0 34.102u {vdig} 57.5u {vdig} 57.502u 0)
alogicin [tick reset gain1 gain0] [logictick logicreset logicgain1 logicgain0] logic_input
acontrol [logictick logicreset logicgain1 logicgain0] [logicsel2b logicsel4 logicsel8 logicready] gainctl
alogicout [logicsel2b logicsel4 logicsel8 logicready] [drive2b drive4 drive8 ready] logic_output
.model logic_input adc_bridge in_low={vdig/2} in_high={vdig/2}
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gainctl_cosim.vvp"]
.model logic_output dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n

* the logic's output cells give the selects their edges
xinverter2 drive2b 0 0 vdig vdig sel2 sky130_fd_sc_hd__inv_2
xbuffer4 drive4 0 0 vdig vdig sel4 sky130_fd_sc_hd__buf_2
xbuffer8 drive8 0 0 vdig vdig sel8 sky130_fd_sc_hd__buf_2

* adc inputs at 256 kS/s, reset to vcm while holding
xadcp voutp samplep vref track trackb adcreset adcresetb vdig 0 adc_side
xadcn voutn samplen vref track trackb adcreset adcresetb vdig 0 adc_side

* track opens 1.948 us into each period
vtrack trackdrive 0 pulse(0 {vdig} {clock} 2n 2n 1.946u {period})
vtrackb trackbdrive 0 pulse({vdig} 0 {clock} 2n 2n 1.946u {period})
vreset2 resetdrive 0 pulse(0 {vdig} {clock+2u} 2n 2n 1.846u {period})
vresetb resetbdrive 0 pulse({vdig} 0 {clock+2u} 2n 2n 1.846u {period})
rtrack trackdrive track 50
rtrackb trackbdrive trackb 50
rreset resetdrive adcreset 50
rresetb resetbdrive adcresetb 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save samplep samplen sensor gain1 gain0 ready vdig

tran 10n 110u 0 10n
let sample = v(samplep)-v(samplen)
let settled = v(ready) gt v(vdig)/2
* the gain that the pin asks for; samples during the change are left out by ready
let gain8 = v(gain1) gt v(vdig)/2
let gain4 = (v(gain0) gt v(vdig)/2)*(1-gain8)
let expect = (2+2*gain4+6*gain8)*v(sensor)
wrdata function.txt sample expect settled
.endc
.end
