differential and common-mode step responses at gain 2
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param dmstep=50m cmstep=0

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 pwl(0 0.6 0.5u 0.6 505n {0.6+cmstep})
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 pwl(0 0 0.5u 0 505n {dmstep})
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 {vdig}
vsel8 select8 0 0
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
save voutp voutn

* 50 mV differential step at the sensor
tran 1n 5u 0 5n
let dm = v(voutp)-v(voutn)
wrdata step_dm.txt dm

* 20 mV step on vcm
alterparam dmstep=0
alterparam cmstep=20m
reset
tran 1n 5u 0 5n
let cm = (v(voutp)+v(voutn))/2
wrdata step_cm.txt cm
.endc
.end
