differential loop gain of the OTA at gain 2 by Tian's method
.include $ROOT/spice/sahla_ota.spice
.include $ROOT/benches/adc_load.spice

xota vdd 0 ibias vcm inp inn voutp voutn sahla_ota

* each string runs to the opposite output
xfeedbackp vinp voutn tapp g2 g2b g4 g4b g8 g8b vdd 0 sahla_feedback
xfeedbackn vinn voutp tapn g2 g2b g4 g4b g8 g8b vdd 0 sahla_feedback
xswitch vdig 0 sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch

* loop breaks, each a series voltage probe and a shunt current probe
vdmp inp tapp dc 0 ac 0
vdmn inn tapn dc 0 ac 0
idmp 0 tapp dc 0 ac 0
idmn 0 tapn dc 0 ac 0

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 0
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 {vdig}
vsel8 select8 0 0
rsel2 select2 sel2 1k
rsel8 select8 sel8 1k
rsel4 sel4 0 1k

* adc inputs, track switch held closed
xreservoir voutp voutn loadp loadn 0 sahla_reservoir
xadcp loadp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn loadn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
save tapp tapn vdmp#branch vdmn#branch

* both tap pairs driven in antiphase
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = -0.5
ac dec 20 10 1g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = -0.5
ac dec 20 10 1g

* loop gain T = m/(1-m) after Tian et al., "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001
let v1 = ac1.v(tapp)-ac1.v(tapn)
let i1 = ac1.vdmp#branch-ac1.vdmn#branch
let v2 = ac2.v(tapp)-ac2.v(tapn)
let i2 = ac2.vdmp#branch-ac2.vdmn#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let dmloop = m/(1-m)
let dmmag = mag(dmloop)
let dmmargin = 180+180/pi*cph(dmloop)
meas ac dm_crossover_hz when dmmag=1 fall=1
meas ac dm_phase_margin_deg find dmmargin when dmmag=1 fall=1
.endc
.end
