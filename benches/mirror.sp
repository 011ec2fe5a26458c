current ratio of the bulk-driven mirror in sahla_core
xdut vdd 0 common common stage1p stage1n common common vbg tail etail nd body sahla_core

* error pair turned off, its design current drawn from the diode node instead
.param idiode=10u
vetail etail 0 {vdd}
idiode nd 0 {idiode}

* supply, inputs and tails
vdd vdd 0 {vdd}
vcommon common 0 0.6
vbody body 0 {0.3*vdd}
vtail tail tailsink 0
itail tailsink 0 20u

* first-stage outputs held at the loads' source-to-drain voltage at tt
vloadp stage1p 0 {vdd-0.57}
vloadn stage1n 0 {vdd-0.57}

* servo on vbg, holding the diode's source-to-drain voltage at 0.25 V as the replica does
vtarget vdd target 0.25
gservo 0 vbg nd target 10u
cservo vbg 0 10p

.control
set num_threads=1
save i(vloadp) i(vloadn) i(vtail)

* each load carries its stage1 source current plus its half of the pair's tail current
tran 0.1u 40u
meas tran loadp avg i(vloadp) from=30u to=40u
meas tran loadn avg i(vloadn) from=30u to=40u
meas tran pair avg i(vtail) from=30u to=40u
let mirror_ratio = (loadp + loadn + pair)/(2*@idiode[dc])
echo "mirror_ratio = $&mirror_ratio"
.endc
.end
