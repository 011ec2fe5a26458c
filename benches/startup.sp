start-up after a supply and reference ramp
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param gain8=0 held=0 sensorcm=0.6

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references, all ramped together
vdd vdd 0 pwl(0 0 10u {vdd})
vdig vdig 0 pwl(0 0 10u {vdig})
iref vdd ibias pwl(0 0 10u 5u)
vref vref 0 pwl(0 0 10u 0.6)
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 10m
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 pwl(0 0 10u {sensorcm})
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 pwl(0 0 10u {vdig*(1-gain8)})
vsel8 select8 0 pwl(0 0 10u {vdig*gain8})
rsel2 select2 sel2 1k
rsel8 select8 sel8 1k
rsel4 sel4 0 1k

* adc inputs, track switch held closed
xadcp voutp samplep vref vdig 0 0 vdig vdig 0 adc_side
xadcn voutn samplen vref vdig 0 0 vdig vdig 0 adc_side

* hold of the OTA outputs, ahead of the reservoir's 20 kOhm, released at the end of the ramp
vhold holdgate 0 pwl(0 {vdig*held} 10u {vdig*held} 10.01u 0)
rhold holdgate hold 1k
* the second stage sources well over 0.5 mA into a held output, so the switch is wide
xholdp xdut.xamp.outp hold 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029
xholdn xdut.xamp.outn hold 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.029 nrs=0.029

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save voutp voutn

* gain 2 from rest
tran 20n 50u 0 20n
wrdata g2_rest.txt v(voutp) v(voutn)

* gain 2, OTA outputs held at vss through the ramp
alterparam held=1
reset
tran 20n 50u 0 20n
wrdata g2_held.txt v(voutp) v(voutn)

* gain 8, OTA outputs held
alterparam gain8=1
reset
tran 20n 50u 0 20n
wrdata g8_held.txt v(voutp) v(voutn)

* gain 8 from rest
alterparam held=0
reset
tran 20n 50u 0 20n
wrdata g8_rest.txt v(voutp) v(voutn)

* gain 2, OTA outputs held, the sensor's common mode at 0.50 V, where the inputs start lowest
alterparam gain8=0
alterparam held=1
alterparam sensorcm=0.50
reset
tran 20n 50u 0 20n
wrdata g2_held_low.txt v(voutp) v(voutn)

* gain 8, OTA outputs held, the sensor at 0.50 V
alterparam gain8=1
reset
tran 20n 50u 0 20n
wrdata g8_held_low.txt v(voutp) v(voutn)
.endc
.end
