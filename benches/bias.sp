tail currents of sahla_bias against its reference current
xdut vdd 0 ibias tail etail nbias vbg inp inn reference body sahla_bias
vdd vdd 0 {vdd}

* reference current, inputs and the error amplifier's reference at the sensor's common mode
iref vdd ibias 5u
vinp inp 0 0.6
vinn inn 0 0.6
vreference reference 0 0.6

* tail drains held where the pairs put them with the sensor at 0.6 V (current-source headroom
* in the design notes: 159 mV for the ota tail, 93 mV for the error tail, both at ss_cold)
vtail tail 0 0.159
vetail etail 0 0.093

.control
set num_threads=1
save i(vtail) i(vetail) nbias vbg body
tran 0.1u 40u
meas tran itail avg i(vtail) from=30u to=40u
meas tran ietail avg i(vetail) from=30u to=40u
meas tran vbody avg v(body) from=30u to=40u
let tail_ratio = -itail/5u
let etail_ratio = -ietail/5u
echo "tail_ratio = $&tail_ratio"
echo "etail_ratio = $&etail_ratio"
echo "body_v = $&vbody"
.endc
.end
