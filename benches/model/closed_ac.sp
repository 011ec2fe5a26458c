closed-loop gain at 1 kHz and -3 dB bandwidth at gains 8, 4 and 2
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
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

ac dec 20 1k 100meg
let response = mag(v(voutp)-v(voutn))
meas ac gain8_1k find response at=1k
let droop = db(response/gain8_1k)
meas ac bw8 when droop=-3 fall=1
let bw_g8_khz = bw8/1k
let gain_error_g8_pct = 100*(gain8_1k/8-1)
echo "bw_g8_khz = $&bw_g8_khz"
echo "gain_error_g8_pct = $&gain_error_g8_pct"

alterparam gain=4
reset
ac dec 20 1k 100meg
let response = mag(v(voutp)-v(voutn))
meas ac gain4_1k find response at=1k
let droop = db(response/gain4_1k)
meas ac bw4 when droop=-3 fall=1
let bw_g4_khz = bw4/1k
let gain_error_g4_pct = 100*(gain4_1k/4-1)
echo "bw_g4_khz = $&bw_g4_khz"
echo "gain_error_g4_pct = $&gain_error_g4_pct"

alterparam gain=2
reset
ac dec 20 1k 100meg
let response = mag(v(voutp)-v(voutn))
meas ac gain2_1k find response at=1k
let droop = db(response/gain2_1k)
meas ac bw2 when droop=-3 fall=1
let bw_g2_khz = bw2/1k
let gain_error_g2_pct = 100*(gain2_1k/2-1)
echo "bw_g2_khz = $&bw_g2_khz"
echo "gain_error_g2_pct = $&gain_error_g2_pct"
.endc
.end
