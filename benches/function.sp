whole circuit with the ADC running, sensor levels and a gain change by the gain-control logic
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=3.90625u clock=0.9375u tick=244.140625n

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg, its levels changing 2 us into a period while the capacitors are reset
vsensor sensor 0 pwl(0 0.15 18.5625u 0.15 18.5725u -0.18 34.1875u -0.18 34.1975u 0.04
+ 65.4375u 0.04 65.4475u -0.045 81.0625u -0.045 81.0725u 0.01)
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain-control logic on the conversion clock, 16 ticks a conversion, released from reset at 0.5 us
* the gain pin asks for gain 8 at 49.8 us, while the ADC converts
vtick tick 0 pulse(0 {vdig} 0 2n 2n {tick/2-2n} {tick})
vreset reset 0 pwl(0 0 0.5u 0 0.502u {vdig})
vgain gain 0 pwl(0 0 49.8u 0 49.802u {vdig})
alogicin [tick reset gain] [logictick logicreset logicgain] logic_input
acontrol [logictick logicreset logicgain] [logicsel2b logicsel8 logicready] gainctl
alogicout [logicsel2b logicsel8 logicready] [drive2b drive8 ready] logic_output
.model logic_input adc_bridge in_low={vdig/2} in_high={vdig/2}
.model gainctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gainctl_cosim.vvp"]
.model logic_output dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n

* the logic's output cells give the selects their edges
xinverter2 drive2b 0 0 vdig vdig sel2 sky130_fd_sc_hd__inv_2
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
save samplep samplen sensor gain ready vdig

tran 10n 93u 0 10n
let sample = v(samplep)-v(samplen)
let settled = v(ready) gt v(vdig)/2
* the gain that the pin asks for; samples during the change are left out by ready
let gain8 = v(gain) gt v(vdig)/2
let expect = (2+6*gain8)*v(sensor)
wrdata function.txt sample expect settled
.endc
.end
