tap switch on-resistance of sahla_feedback at both ends of the sensor's common-mode range
.param select=8 sensorcm=0.50
vdd vdd 0 {vdd}

* sensor leg of 500 Ohm at each end of its common-mode range, output on vcm
vsensor sensor 0 {sensorcm}
rsensor sensor vin 500
vout vout 0 0.6
xfeedback vin vout tap g2 g2b g4 g4b g8 g8b vdd 0 sahla_feedback

* gates as the drivers set them for the selected gain
vg8 g8 0 {vdig*(select == 8)}
vg8b g8b 0 {vdig*(select != 8)}
vg4 g4 0 {vdig*(select == 4)}
vg4b g4b 0 {vdig*(select != 4)}
vg2 g2 0 {vdig*(select == 2)}
vg2b g2b 0 {vdig*(select != 2)}

* ac current only, so the tap stays where the string puts it: 0.511 and 0.733 V at tap A, 0.520
* and 0.720 V at tap C, 0.533 and 0.700 V at tap B. A dc current of 1 uA would move it by
* millivolts, and at ss_cold the on-resistance changes by about 0.9 % per millivolt at 0.733 V.
itap 0 tap dc 0 ac 1

.control
set num_threads=1
ac lin 1 1 1
let ron8low = real(v(tap) - v(xfeedback.tapa))/1k
echo "ron_g8_low_kohm = $&ron8low"

alterparam select=4
reset
ac lin 1 1 1
let ron4low = real(v(tap) - v(xfeedback.tapc))/1k
echo "ron_g4_low_kohm = $&ron4low"

alterparam select=2
reset
ac lin 1 1 1
let ron2low = real(v(tap) - v(xfeedback.tapb))/1k
echo "ron_g2_low_kohm = $&ron2low"

alterparam sensorcm=0.75
reset
ac lin 1 1 1
let ron2high = real(v(tap) - v(xfeedback.tapb))/1k
echo "ron_g2_high_kohm = $&ron2high"

alterparam select=4
reset
ac lin 1 1 1
let ron4high = real(v(tap) - v(xfeedback.tapc))/1k
echo "ron_g4_high_kohm = $&ron4high"

alterparam select=8
reset
ac lin 1 1 1
let ron8high = real(v(tap) - v(xfeedback.tapa))/1k
echo "ron_g8_high_kohm = $&ron8high"

* the worst tap at each end
let ronlow = ac1.ron8low
if ac2.ron4low > ronlow
  let ronlow = ac2.ron4low
end
if ac3.ron2low > ronlow
  let ronlow = ac3.ron2low
end
echo "ron_low_kohm = $&ronlow"
let ronhigh = ac6.ron8high
if ac5.ron4high > ronhigh
  let ronhigh = ac5.ron4high
end
if ac4.ron2high > ronhigh
  let ronhigh = ac4.ron2high
end
echo "ron_high_kohm = $&ronhigh"
.endc
.end
