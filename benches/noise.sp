input-referred noise at gain 8, in the specification's band and over the whole band that the ADC samples
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 dc 0 ac 1
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 0
vsel8 select8 0 {vdig}
rsel2 select2 sel2 1k
rsel8 select8 sel8 1k
rsel4 sel4 0 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the sensor's 500 Ohm legs stay noisy, so the figure includes the source
noise v(voutp,voutn) vsensor dec 20 50 200meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
