open-loop distortion of the OTA at 20 and 100 kHz
.include $ROOT/spice/sahla_ota.spice
.include $ROOT/benches/adc_load.spice

* the loop is closed through the inductors at dc and open at the signal frequency; a resistive
* servo, as in the ac bench, made the transient fifteen times slower at ff_hot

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

* 1 uF is 8 Ohm at 20 kHz; 1 F stalled the time step of the model at ff_hot_low
lservop tapp inp 1e6
lservon tapn inn 1e6
cdrivep inp drivep 1u
cdriven inn driven 1u
vdrivep drivep vss dc 0 ac 0.5 sin(0 0 20k)
edriven driven vss drivep vss -1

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

* 0.2 V a side at 20 kHz
ac lin 1 20k 20k
let gain = mag(v(voutp)-v(voutn))
let amplitude = 0.2/gain
alter @vdrivep[sin] = [ 0 $&amplitude 20k ]

* the window opens at 140 us, six time constants of the open-loop pole near 7 kHz, because the
* start transient of that pole would otherwise leak into every bin of the spectrum
tran 20n 390u 0 50n

* even time steps, since ngspice repeats a time point where it cuts a step
linearize v(voutp) v(voutn)
let vout = v(voutp)-v(voutn)
wrdata ota_sine_20k.txt vout

* 0.2 V a side at 100 kHz, 25 periods in the same window
ac lin 1 100k 100k
let gain = mag(v(voutp)-v(voutn))
let amplitude = 0.2/gain
alter @vdrivep[sin] = [ 0 $&amplitude 100k ]
tran 20n 390u 0 20n
linearize v(voutp) v(voutn)
let vout = v(voutp)-v(voutn)
wrdata ota_sine_100k.txt vout
.endc
.end
