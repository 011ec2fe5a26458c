closed-loop gain at 1 kHz at each gain, and the gain-8 and gain-4 bandwidths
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
set wr_singlescale
set wr_vecnames
save voutp voutn

ac dec 20 1k 10meg
let response8 = mag(v(voutp)-v(voutn))
meas ac gain8_1k find response8 at=1k
let droop8 = db(response8/gain8_1k)
meas ac bw8 when droop8=-3 fall=1
let bw_g8_khz = bw8/1k
let gain_error_g8_pct = 100*(gain8_1k/8-1)
echo "gain_error_g8_pct = $&gain_error_g8_pct"
echo "bw_g8_khz = $&bw_g8_khz"
let phase8 = 180/pi*cph(v(voutp)-v(voutn))
wrdata ac_g8.txt response8 phase8

alterparam gain=4
reset
ac dec 20 1k 10meg
let response4 = mag(v(voutp)-v(voutn))
meas ac gain4_1k find response4 at=1k
let droop4 = db(response4/gain4_1k)
meas ac bw4 when droop4=-3 fall=1
let bw_g4_khz = bw4/1k
let gain_error_g4_pct = 100*(gain4_1k/4-1)
echo "gain_error_g4_pct = $&gain_error_g4_pct"
echo "bw_g4_khz = $&bw_g4_khz"
let phase4 = 180/pi*cph(v(voutp)-v(voutn))
wrdata ac_g4.txt response4 phase4

alterparam gain=2
reset
ac dec 20 1k 10meg
let response2 = mag(v(voutp)-v(voutn))
meas ac gain2_1k find response2 at=1k
let phase2 = 180/pi*cph(v(voutp)-v(voutn))
wrdata ac_g2.txt response2 phase2
let gain_error_g2_pct = 100*(gain2_1k/2-1)

echo "gain_error_g2_pct = $&gain_error_g2_pct"
.endc
.end
