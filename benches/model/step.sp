closed-loop steps at gain 2: 0.8 V differential at the output, and 20 mV on vcm
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param dmstep=0.4
.param cmstep=0

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 pwl(0 0.6 1u 0.6 1.005u {0.6+cmstep} 6u {0.6+cmstep} 6.005u 0.6)
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage, up at 1 us and down at 6 us
vsensor sensor 0 pwl(0 {-dmstep/2} 1u {-dmstep/2} 1.005u {dmstep/2} 6u {dmstep/2} 6.005u {-dmstep/2})
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain 2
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
save voutp voutn xdut.xamp.outp xdut.xamp.outn

* the ota outputs carry the slew; the pins carry it through the reservoir
tran 1n 11u 0 2n
linearize v(voutp) v(voutn) v(xdut.xamp.outp) v(xdut.xamp.outn)
let dm = v(voutp)-v(voutn)
let ota = v(xdut.xamp.outp)-v(xdut.xamp.outn)
wrdata step_dm.txt dm ota

alterparam dmstep=0
alterparam cmstep=20m
reset
tran 1n 11u 0 2n
linearize v(voutp) v(voutn)
let cm = (v(voutp)+v(voutn))/2
wrdata step_cm.txt cm
.endc
.end
