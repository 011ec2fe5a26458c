open-loop distortion of the OTA at 0.2 V per side
* the loop is closed through the inductors at dc and open at the signal frequency
xbias vdd vss ibias tail etail nbias vbg inp inn reference body sahla_bias
xcore vdd vss inp inn stage1p stage1n cms reference vbg tail etail nd body sahla_core
xstage2 vdd vss stage1p stage1n voutp voutn nbias cms vbg sahla_stage2
xsense voutp voutn cms vcm reference vss sahla_cmsense

* next stage: feedback strings at gain 8 to the resting sensor, the reservoir and the held ADC capacitors
xfeedbackp sensorp voutn tapp g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xfeedbackn sensorn voutp tapn g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch
xreservoir voutp voutn loadp loadn vss sahla_reservoir
xadcp loadp samplep vcm vdig vss vss vdig vdig vss adc_side
xadcn loadn samplen vcm vdig vss vss vdig vdig vss adc_side
rsensorp sensorp sensor 500
rsensorn sensorn sensor 500
vsensor sensor vss 0.6

* 1 uF is 8 Ohm at 20 kHz; 1 F stalled the time step on the extracted core
lservop tapp inp 1e6
lservon tapn inn 1e6
cdrivep inp drivep 1u
cdriven inn driven 1u
vdrivep drivep vss dc 0 ac 0.5 sin(0 1e-3 20k)
edriven driven vss drivep vss -1

vdd vdd vss {vdd}
vvss vss 0 0
vdig vdig vss {vdig}
iref vdd ibias 5u
vcm vcm vss 0.6
rsel2 sel2 vss 1k
rsel8 sel8 vdig 1k
rsel4 sel4 vss 1k

.include $ROOT/benches/adc_load.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 20k 20k
let gain = mag(v(voutp)-v(voutn))
let amplitude = 0.2/gain
let gain_db = db(gain)
echo "open_loop_gain_db = $&gain_db"
alter @vdrivep[sin] = [ 0 $&amplitude 20k ]
save v(voutp) v(voutn)

* the window opens at 140 us, six time constants of the open-loop pole near 7 kHz, because the
* start transient of that pole would otherwise leak into every bin of the spectrum
tran 20n 390u 0 50n
let vout = v(voutp)-v(voutn)
wrdata ota.txt vout
.endc
.end
