closed-loop gain at 1 kHz at each gain, on the assembled IP
.include $ROOT/benches/adc_load.spice

.param gain=8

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

ac lin 3 900 1.1k
let response8 = mag(v(voutp)-v(voutn))
meas ac gain8_1k find response8 at=1k
let macro_gain_error_g8_pct = 100*(gain8_1k/8-1)
echo "macro_gain_error_g8_pct = $&macro_gain_error_g8_pct"

alterparam gain=4
reset
ac lin 3 900 1.1k
let response4 = mag(v(voutp)-v(voutn))
meas ac gain4_1k find response4 at=1k
let macro_gain_error_g4_pct = 100*(gain4_1k/4-1)
echo "macro_gain_error_g4_pct = $&macro_gain_error_g4_pct"

alterparam gain=2
reset
ac lin 3 900 1.1k
let response2 = mag(v(voutp)-v(voutn))
meas ac gain2_1k find response2 at=1k
let macro_gain_error_g2_pct = 100*(gain2_1k/2-1)
echo "macro_gain_error_g2_pct = $&macro_gain_error_g2_pct"
.endc
.end
