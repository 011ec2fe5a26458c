tap ratios of sahla_feedback alone, against the drawn gains 8.0939, 4.0276 and 2.0093
.param select=8 rsensor=500

* the string's total at tt as drawn (67 units of 1209.6 Ohm); the sensor leg is scaled by the
* string's total at the corner against it, so that the ratio is a figure of the string alone
vdd vdd 0 {vdd}
vsrc vsrc 0 0.7
rsource vsrc vin {rsensor}
vout vout 0 0.5
xdut vin vout tap g2 g2b g4 g4b g8 g8b vdd 0 sahla_feedback

* selected switch on, the others off; tap open
vg8 g8 0 {vdd*(select == 8)}
vg8b g8b 0 {vdd*(select != 8)}
vg4 g4 0 {vdd*(select == 4)}
vg4b g4b 0 {vdd*(select != 4)}
vg2 g2 0 {vdd*(select == 2)}
vg2b g2b 0 {vdd*(select != 2)}

.control
set num_threads=1
op
let scale = (v(vin) - v(vout))/((v(vsrc) - v(vin))/500)/81041
let rscaled = 500*scale
echo "string_scale = $&scale"
alterparam rsensor = $&rscaled
reset
op
let ratio8 = (v(tap) - v(vout))/(v(vsrc) - v(tap))
let error8 = 100*(ratio8/8.0939 - 1)
echo "ratio_g8_error_pct = $&error8"
alterparam select = 4
reset
op
let ratio4 = (v(tap) - v(vout))/(v(vsrc) - v(tap))
let error4 = 100*(ratio4/4.0276 - 1)
echo "ratio_g4_error_pct = $&error4"
alterparam select = 2
reset
op
let ratio2 = (v(tap) - v(vout))/(v(vsrc) - v(tap))
let error2 = 100*(ratio2/2.0093 - 1)
echo "ratio_g2_error_pct = $&error2"
.endc
.end
