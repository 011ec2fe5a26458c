forward well current of the bulk-driven mirror
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
+ inp inn inp inn cms cms sahla_amp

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
vsel2 select2 0 0
vsel8 select8 0 {vdig}
rsel2 select2 sel2 1k
rsel8 select8 sel8 1k
rsel4 sel4 0 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

.control
set num_threads=1
set filetype=ascii

* the kit's BSIM4 devices give only [id] under savecurrents, and ngspice saves nothing by
* wildcard, so measure.junction names [ibs], [ibd], [id] and [vds] of the core's devices
* from cells.spice in $junction_saves; a save inside the sourced script would not hold
shell env PYTHONPATH=$ROOT python3 -m measure.junction cells.spice --cell sahla_core --core xdut.xcore --node nd --gate cms --saves junction_saves.cir
source junction_saves.cir
save $junction_saves

* settled transient from the operating point, sensor at 0 V, gain 8
tran 100n 10u
write junction.raw
.endc
.end
