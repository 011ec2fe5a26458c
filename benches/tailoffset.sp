common-mode loop gain at 10 Hz by Tian's method, gain 2, with the OTA replica inputs offset by +5 and -5 mV
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
+ tapp tapn inp inn cmsense cms sahla_amp

* the differential loop closed, the common-mode loop broken at the sense node by a series voltage
* probe and a shunt current probe
vdmp inp tapp 0
vdmn inn tapn 0
vcmloop cms cmsense dc 0 ac 0
icmloop 0 cmsense dc 0 ac 0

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

* gain 2
vsel2 select2 0 {vdig}
vsel4 select4 0 0
vsel8 select8 0 0
rsel2 select2 sel2 1k
rsel4 select4 sel4 1k
rsel8 select8 sel8 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
save cmsense vcmloop#branch

* the offset stands for a gate-source voltage difference between the replica inputs (sahla_bias M11
* and M12) and the pair, which sets the tail against its drain voltage. The kit's instances carry a
* delvto of their own (corner and mismatch), so the offset is added to it, on every finger that the
* netlist holds (measure.replica names them from the netlist)
shell env PYTHONPATH=$ROOT python3 -m measure.replica cells.spice --cell sahla_bias --instance xdut.xbias --gates inp inn --channel tailgate replica --script replica_offset.cir
foreach offset 5e-3 -5e-3
  source replica_offset.cir
  foreach level 0.50 0.75
    alter vcommon dc = $level
    alter @icmloop[acmag] = 0
    alter @vcmloop[acmag] = 1
    ac lin 3 9 11
    alter @vcmloop[acmag] = 0
    alter @icmloop[acmag] = 1
    ac lin 3 9 11
    alter @icmloop[acmag] = 0
  end
end
let m = 2*(ac1.vcmloop#branch*ac2.v(cmsense)-ac1.v(cmsense)*ac2.vcmloop#branch)-ac1.v(cmsense)-ac2.vcmloop#branch
let gain = real(m/(1-m))
meas ac cm_loop_gain_plus_low find gain at=10
let m = 2*(ac3.vcmloop#branch*ac4.v(cmsense)-ac3.v(cmsense)*ac4.vcmloop#branch)-ac3.v(cmsense)-ac4.vcmloop#branch
let gain = real(m/(1-m))
meas ac cm_loop_gain_plus_high find gain at=10
let m = 2*(ac5.vcmloop#branch*ac6.v(cmsense)-ac5.v(cmsense)*ac6.vcmloop#branch)-ac5.v(cmsense)-ac6.vcmloop#branch
let gain = real(m/(1-m))
meas ac cm_loop_gain_minus_low find gain at=10
let m = 2*(ac7.vcmloop#branch*ac8.v(cmsense)-ac7.v(cmsense)*ac8.vcmloop#branch)-ac7.v(cmsense)-ac8.vcmloop#branch
let gain = real(m/(1-m))
meas ac cm_loop_gain_minus_high find gain at=10
.endc
.end
