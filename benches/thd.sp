distortion of the ADC samples at gains 8 and 4, 20 kHz, 0.8 Vpp differential
.include $ROOT/spice/sahla_amp.spice
.include $ROOT/spice/sahla.spice
.include $ROOT/benches/adc_load.spice

.param period=3.90625u clock=0.9375u gain=8

xdut vdd 0 vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla

* supplies and references
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref vdd ibias 5u
vref vref 0 0.6
rvcm vref vcm 1k

* sensor, 500 Ohm a leg around its open-circuit voltage
vsensor sensor 0 sin(0 {0.4/gain} 20k)
esensorp sourcep common sensor 0 0.5
esensorn sourcen common sensor 0 -0.5
vcommon common 0 0.6
rsensorp sourcep vinp 500
rsensorn sourcen vinn 500

* tap selects
vsel2 select2 0 0
vsel4 select4 0 {vdig*(gain == 4)}
vsel8 select8 0 {vdig*(gain == 8)}
rsel2 select2 sel2 1k
rsel4 select4 sel4 1k
rsel8 select8 sel8 1k

* adc inputs at 256 kS/s, reset to vcm while holding
xadcp voutp samplep vref track trackb reset resetb vdig 0 adc_side
xadcn voutn samplen vref track trackb reset resetb vdig 0 adc_side

* clocks start so that 40 us is a period boundary, and track opens 1.948 us into each period
vtrack trackdrive 0 pulse(0 {vdig} {clock} 2n 2n 1.946u {period})
vtrackb trackbdrive 0 pulse({vdig} 0 {clock} 2n 2n 1.946u {period})
vreset resetdrive 0 pulse(0 {vdig} {clock+2u} 2n 2n 1.846u {period})
vresetb resetbdrive 0 pulse({vdig} 0 {clock+2u} 2n 2n 1.846u {period})
rtrack trackdrive track 50
rtrackb trackbdrive trackb 50
rreset resetdrive reset 50
rresetb resetbdrive resetb 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save samplep samplen

* 64 samples over 5 periods of the tone, from 40 us
tran 10n 288.5u 39u 10n
let sample = v(samplep)-v(samplen)
wrdata thd.txt sample

alterparam gain=4
reset
tran 10n 288.5u 39u 10n
let sample = v(samplep)-v(samplen)
wrdata thd_g4.txt sample
.endc
.end
