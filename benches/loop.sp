differential and common-mode loop gains by Tian's method, the differential loop at gains 2 and 4
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param gain4=0

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
+ tapp tapn inp inn cmsense cms sahla_amp

* loop breaks, each a series voltage probe and a shunt current probe
vdmp inp tapp dc 0 ac 0
vdmn inn tapn dc 0 ac 0
idmp 0 tapp dc 0 ac 0
idmn 0 tapn dc 0 ac 0
vcmloop cms cmsense dc 0 ac 0
icmloop 0 cmsense dc 0 ac 0

* the kit's n-well diode on the diode node, at the drawn wells of M3, M4 and M7 (um2, um); Magic
* extracts a well as linear area capacitance only, so the last runs add the junction in full
xwell 0 xdut.nd sky130_fd_pr__model__parasitic__diode_pd2nw area=389.8 perim=193.4
iprobe 0 xdut.nd dc 0 ac 0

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
vsel2 select2 0 {vdig*(1-gain4)}
vsel4 select4 0 {vdig*gain4}
vsel8 select8 0 0
rsel2 select2 sel2 1k
rsel4 select4 sel4 1k
rsel8 select8 sel8 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
save tapp tapn cmsense vdmp#branch vdmn#branch vcmloop#branch xdut.nd

* the well junction left out until the last runs
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[area] = 1e-9
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[pj] = 1e-9

* differential loop at gain 2, both tap pairs driven in antiphase
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = -0.5
ac dec 20 10 1g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = -0.5
ac dec 20 10 1g

* common-mode loop, at the nominal sensor common mode and at both ends of its accepted range
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0
foreach level 0.6 0.50 0.75
  alter vcommon dc = $level
  alter @icmloop[acmag] = 0
  alter @vcmloop[acmag] = 1
  ac dec 20 10 1g
  alter @vcmloop[acmag] = 0
  alter @icmloop[acmag] = 1
  ac dec 20 10 1g
end
alter @vcmloop[acmag] = 0
alter @icmloop[acmag] = 0

* diode-node admittance, then the common-mode loop and the admittance with the well junction
alter vcommon dc = 0.6
alter @iprobe[acmag] = 1
ac dec 20 10 1g
alter @iprobe[acmag] = 0
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[area] = 389.8
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[pj] = 193.4
alter @vcmloop[acmag] = 1
ac dec 20 10 1g
alter @vcmloop[acmag] = 0
alter @icmloop[acmag] = 1
ac dec 20 10 1g
alter @icmloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g

* loop gain T = m/(1-m) after Tian et al., "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001; T is positive at low frequency for negative feedback.
* margins are wrapped into (-180, 180], so a loop whose phase has run past -540 degrees fails
let v1 = ac1.v(tapp)-ac1.v(tapn)
let i1 = ac1.vdmp#branch-ac1.vdmn#branch
let v2 = ac2.v(tapp)-ac2.v(tapn)
let i2 = ac2.vdmp#branch-ac2.vdmn#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let dmloop = m/(1-m)
let dmmag = mag(dmloop)
let dmmargin = 180+180/pi*ph(dmloop)
let dmmargin = dmmargin-360*(dmmargin gt 180)
meas ac dm_crossover_hz when dmmag=1 fall=1
meas ac dm_phase_margin_deg find dmmargin when dmmag=1 fall=1

let v1 = ac3.v(cmsense)
let i1 = ac3.vcmloop#branch
let v2 = ac4.v(cmsense)
let i2 = ac4.vcmloop#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let cmloop = m/(1-m)
let cmmag = mag(cmloop)
let cmmargin = 180+180/pi*ph(cmloop)
let cmmargin = cmmargin-360*(cmmargin gt 180)
meas ac cm_crossover_hz when cmmag=1 fall=1
meas ac cm_phase_margin_deg find cmmargin when cmmag=1 fall=1

* loop gain at 10 Hz with its sign (negative means a right-half-plane pole in the opened loop) and
* the margin, at both ends of the range
let v1 = ac5.v(cmsense)
let i1 = ac5.vcmloop#branch
let v2 = ac6.v(cmsense)
let i2 = ac6.vcmloop#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let cmlowloop = m/(1-m)
let cmlow = real(cmlowloop)
let cmlowmag = mag(cmlowloop)
meas ac cm_loop_gain_low find cmlow at=10
meas ac cm_loop_gain_magnitude_low find cmlowmag at=10
let cmlowmargin = 180+180/pi*ph(cmlowloop)
let cmlowmargin = cmlowmargin-360*(cmlowmargin gt 180)
meas ac cm_crossover_low_hz when cmlowmag=1 fall=1
meas ac cm_phase_margin_low_deg find cmlowmargin when cmlowmag=1 fall=1

let v1 = ac7.v(cmsense)
let i1 = ac7.vcmloop#branch
let v2 = ac8.v(cmsense)
let i2 = ac8.vcmloop#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let cmhighloop = m/(1-m)
let cmhigh = real(cmhighloop)
let cmhighmag = mag(cmhighloop)
meas ac cm_loop_gain_high find cmhigh at=10
meas ac cm_loop_gain_magnitude_high find cmhighmag at=10
let cmhighmargin = 180+180/pi*ph(cmhighloop)
let cmhighmargin = cmhighmargin-360*(cmhighmargin gt 180)
meas ac cm_crossover_high_hz when cmhighmag=1 fall=1
meas ac cm_phase_margin_high_deg find cmhighmargin when cmhighmag=1 fall=1

let v1 = ac10.v(cmsense)
let i1 = ac10.vcmloop#branch
let v2 = ac11.v(cmsense)
let i2 = ac11.vcmloop#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let cmwell = m/(1-m)
let cmwellmag = mag(cmwell)
let cmwellmargin = 180+180/pi*ph(cmwell)
let cmwellmargin = cmwellmargin-360*(cmwellmargin gt 180)
meas ac cm_crossover_well_hz when cmwellmag=1 fall=1
meas ac cm_phase_margin_well_deg find cmwellmargin when cmwellmag=1 fall=1

* diode-node pole from the admittance at 30 MHz, above the common-mode crossover
let admittance = 1/ac9.v(xdut.nd)
let pole = frequency*real(admittance)/imag(admittance)
meas ac diode_pole_hz find pole at=30e6
let admittance = 1/ac12.v(xdut.nd)
let pole = frequency*real(admittance)/imag(admittance)
meas ac diode_pole_well_hz find pole at=30e6

* differential loop at gain 4, the well junction left out again
alterparam gain4=1
reset
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[area] = 1e-9
alter @d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[pj] = 1e-9
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = -0.5
ac dec 20 10 1g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = -0.5
ac dec 20 10 1g
let v1 = ac13.v(tapp)-ac13.v(tapn)
let i1 = ac13.vdmp#branch-ac13.vdmn#branch
let v2 = ac14.v(tapp)-ac14.v(tapn)
let i2 = ac14.vdmp#branch-ac14.vdmn#branch
let m = 2*(i1*v2-v1*i2)-v1-i2
let dmloop4 = m/(1-m)
let dmmag4 = mag(dmloop4)
let dmmargin4 = 180+180/pi*ph(dmloop4)
let dmmargin4 = dmmargin4-360*(dmmargin4 gt 180)
meas ac dm_crossover_g4_hz when dmmag4=1 fall=1
meas ac dm_phase_margin_g4_deg find dmmargin4 when dmmag4=1 fall=1
.endc
.end
