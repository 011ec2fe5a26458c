gain and output common mode at both ends of the sensor common-mode range
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param gain=8 sensorcm=0.50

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
vcommon common 0 {sensorcm}
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 {vdig*(gain == 2)}
vsel4 select4 0 {vdig*(gain == 4)}
vsel8 select8 0 {vdig*(gain == 8)}
rsel2 select2 sel2 1k
rsel4 select4 sel4 1k
rsel8 select8 sel8 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side
.control
set num_threads=1
save voutp voutn

* low end, 0.50 V
* output common mode at gain 8, whose tap follows the sensor most closely
tran 100n 10u
let outcm = (v(voutp)+v(voutn))/2
meas tran outcm_low avg outcm from=8u to=10u
let out_cm_error_low_mv = 1000*(outcm_low-0.6)
echo "out_cm_error_low_mv = $&out_cm_error_low_mv"
ac lin 1 1k 1k
let gain_error_g8_low_pct = 100*(mag(v(voutp)-v(voutn))/8-1)
echo "gain_error_g8_low_pct = $&gain_error_g8_low_pct"
alterparam gain=4
reset
ac lin 1 1k 1k
let gain_error_g4_low_pct = 100*(mag(v(voutp)-v(voutn))/4-1)
echo "gain_error_g4_low_pct = $&gain_error_g4_low_pct"
alterparam gain=2
reset
ac lin 1 1k 1k
let gain_error_g2_low_pct = 100*(mag(v(voutp)-v(voutn))/2-1)
echo "gain_error_g2_low_pct = $&gain_error_g2_low_pct"

* high end, 0.75 V
alterparam sensorcm=0.75
alterparam gain=8
reset
tran 100n 10u
let outcm = (v(voutp)+v(voutn))/2
meas tran outcm_high avg outcm from=8u to=10u
let out_cm_error_high_mv = 1000*(outcm_high-0.6)
echo "out_cm_error_high_mv = $&out_cm_error_high_mv"
ac lin 1 1k 1k
let gain_error_g8_high_pct = 100*(mag(v(voutp)-v(voutn))/8-1)
echo "gain_error_g8_high_pct = $&gain_error_g8_high_pct"
alterparam gain=4
reset
ac lin 1 1k 1k
let gain_error_g4_high_pct = 100*(mag(v(voutp)-v(voutn))/4-1)
echo "gain_error_g4_high_pct = $&gain_error_g4_high_pct"
alterparam gain=2
reset
ac lin 1 1k 1k
let gain_error_g2_high_pct = 100*(mag(v(voutp)-v(voutn))/2-1)
echo "gain_error_g2_high_pct = $&gain_error_g2_high_pct"
.endc
.end
