output limits of the OTA from a dc sweep of its open-loop input
.include $ROOT/spice/sahla_ota.spice
.include $ROOT/benches/adc_load.spice

xota vdd vss ibias vcm inp inn voutp voutn sahla_ota

* next stage: feedback strings at gain 8 to the resting sensor, and the held ADC capacitors
xfeedbackp sensorp voutn tapp g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xfeedbackn sensorn voutp tapn g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch
xreservoir voutp voutn loadp loadn vss sahla_reservoir
xadcp loadp samplep vcm vdig vss vss vdig vdig vss adc_side
xadcn loadn samplen vcm vdig vss vss vdig vdig vss adc_side
rsensorp sensorp sensor 500
rsensorn sensorn sensor 500
vsensor sensor vss 0.6

* inputs at the taps' common mode, driven apart
vdiff difference vss 0
vcommon common vss 0.6
einp inp common difference vss 0.5
einn inn common difference vss -0.5

vdd vdd vss {vdd}
vvss vss 0 0
vdig vdig vss {vdig}
iref vdd ibias 5u
vcm vcm vss 0.6
rsel2 sel2 vss 1k
rsel8 sel8 vdig 1k
rsel4 sel4 vss 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save voutp voutn
dc vdiff -0.2 0.2 10m
let plus = v(voutp)
let minus = v(voutn)
wrdata ota_dc.txt plus minus
.endc
.end
