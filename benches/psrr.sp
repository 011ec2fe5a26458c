rejection of supply ripple at 10 kHz, gain 8
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param ripple=1 signal=0

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references, ripple on vdd
vdd vdd 0 dc {vdd} ac {ripple}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 dc 0 ac {signal}
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* gain 8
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
save voutp voutn

ac lin 1 10k 10k
let supply_dm = mag(v(voutp)-v(voutn))
let supply_cm = mag((v(voutp)+v(voutn))/2)
set supply_dm = "$&supply_dm"
set supply_cm = "$&supply_cm"

alterparam ripple=0
alterparam signal=1
reset
ac lin 1 10k 10k
let gain = mag(v(voutp)-v(voutn))

* the differential output sees ripple only through asymmetry of the netlist
let psrr_db = db(gain/$supply_dm)
let psrr_cm_db = db(1/$supply_cm)
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"

* the output common mode with the sensor at both ends of its accepted range
alterparam ripple=1
alterparam signal=0
reset
alter vcommon dc = 0.50
ac lin 1 10k 10k
let psrr_cm_low_db = db(1/mag((v(voutp)+v(voutn))/2))
echo "psrr_cm_low_db = $&psrr_cm_low_db"
alter vcommon dc = 0.75
ac lin 1 10k 10k
let psrr_cm_high_db = db(1/mag((v(voutp)+v(voutn))/2))
echo "psrr_cm_high_db = $&psrr_cm_high_db"
.endc
.end
