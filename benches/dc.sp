output common mode, offset and supply current at rest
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
vsensor sensor 0 0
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
save voutp voutn vcm vdd#branch

* settled transient from the operating point, sensor at 0 V, gain 8
tran 100n 10u
let outcm = (v(voutp)+v(voutn))/2
let outdiff = v(voutp)-v(voutn)
meas tran outcm_avg avg outcm from=8u to=10u
meas tran vcm_avg avg v(vcm) from=8u to=10u
meas tran outdiff_avg avg outdiff from=8u to=10u
meas tran idd_avg avg vdd#branch from=8u to=10u
let out_cm_error_mv = 1000*(outcm_avg-vcm_avg)
let offset_mv = 1000*outdiff_avg/8
let supply_ua = -1e6*idd_avg
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
