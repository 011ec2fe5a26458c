open-loop response, input admittance, common-mode response and noise of the OTA
.include $ROOT/spice/sahla_ota.spice
.include $ROOT/benches/adc_load.spice

* the loop is closed through the servo resistors at dc and open above a millihertz; with
* servo inductors, as in the OTA bench, the ac analysis of the Verilog-A model gave a gain
* that rose with frequency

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

rservop tapp inp 1e12
rservon tapn inn 1e12
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep vss dc 0 ac 0.5
edriven driven vss drivep vss -1

vdd vdd vss {vdd}
vvss vss 0 0
vdig vdig vss {vdig}
iref vdd ibias 5u
vcm vcm vss dc 0.6 ac 0
iplus vss voutp dc 0 ac 0
iminus vss voutn dc 0 ac 0
rsel2 sel2 vss 1k
rsel8 sel8 vdig 1k
rsel4 sel4 vss 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output noise over the differential gain gives the density at the inputs
noise v(voutp,voutn) vdrivep dec 20 10 1meg
setplot noise1
wrdata ota_noise.txt onoise_spectrum inoise_spectrum

save voutp voutn ibias vdrivep#branch
op
let ibias_v = v(ibias)
echo "ibias_v = $&ibias_v"

* differential drive of 1 V: gain, and the admittance of the plus input
ac dec 20 1 1g
let gain_re = real(v(voutp)-v(voutn))
let gain_im = imag(v(voutp)-v(voutn))
let input_re = real(-vdrivep#branch/0.5)
let input_im = imag(-vdrivep#branch/0.5)
wrdata ota_ac.txt gain_re gain_im input_re input_im

* vcm to the output common mode
alter @vdrivep[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 1k 1g
let cm_re = real((v(voutp)+v(voutn))/2)
let cm_im = imag((v(voutp)+v(voutn))/2)
wrdata ota_cm.txt cm_re cm_im

* differential current into the outputs, inputs held: the output impedance of one side
alter @vcm[acmag] = 0
alter @iplus[acmag] = 0.5
alter @iminus[acmag] = -0.5
ac dec 20 1k 1g
let z_re = real(v(voutp)-v(voutn))/2
let z_im = imag(v(voutp)-v(voutn))/2
wrdata ota_z.txt z_re z_im
.endc
.end
