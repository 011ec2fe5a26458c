recovery from an input at twice full scale, gain 8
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

* sensor at 0.1 V (twice the 0.05 V full scale at gain 8), each sign for 10 us
vsensor sensor 0 pwl(0 0 2u 0 2.01u 0.1 12u 0.1 12.01u 0 22u 0 22.01u -0.1 32u -0.1 32.01u 0)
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

tran 5n 42u 0 10n
let output = v(voutp)-v(voutn)
let common = (v(voutp)+v(voutn))/2

* time after release until the output stays within 1 % of the 0.8 V full scale
meas tran rest_positive find output at=21.9u
meas tran rest_negative find output at=41.9u
let error_positive = abs(output-rest_positive)
let error_negative = abs(output-rest_negative)
meas tran leave_positive when error_positive=8m cross=last from=12u to=21.9u
meas tran leave_negative when error_negative=8m cross=last from=32u to=41.9u
meas tran clipped_high max output from=2u to=12u
meas tran clipped_low min output from=22u to=32u
meas tran common_low min common from=2u to=42u
meas tran common_high max common from=2u to=42u
let recovery_us = max(leave_positive-12.01u, leave_negative-32.01u)*1e6
let clip_v = min(clipped_high, -clipped_low)
let common_swing_mv = max(common_high-0.6, 0.6-common_low)*1e3
echo "recovery_us = $&recovery_us"
echo "clip_v = $&clip_v"
echo "common_swing_mv = $&common_swing_mv"
.endc
.end
