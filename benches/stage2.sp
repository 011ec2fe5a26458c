differential gain of the second stage at 1 kHz, with its load at the outputs
* servos hold each output at 0.6 V through the inductors at dc; at 1 kHz the inductors open the
* servos and the 1 F capacitors pass the drive
xdut vdd vss stage1p stage1n outp outn nbias cms vbg sahla_stage2

* sinks' bias: their unit device as a diode at 5 uA; vbg near the mirror replica's, cms at rest
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4
+ ad=2.32 as=3.48 pd=18.32 ps=27.48 nrd=0.0181 nrs=0.0181
ibias vdd nbias 5u
vvbg vdd vbg 0.5
vcms cms vss 0.6

* load a side: feedback string 70 kOhm and sense resistor 500 kOhm to the common mode, reservoir
* 20 kOhm into 3 pF across and the ADC's 2 pF
vmiddle middle vss 0.6
rstringp outp middle 70k
rstringn outn middle 70k
rsensep outp middle 500k
rsensen outn middle 500k
rseriesp outp loadp 20k
rseriesn outn loadn 20k
creservoir loadp loadn 3p
cadcp loadp vss 2p
cadcn loadn vss 2p

* servos on the first-stage outputs, 0.57 V below vdd plus 100 times the output's error
vstartp startp vss {vdd-0.57}
vstartn startn vss {vdd-0.57}
eservop holdp startp outp middle 100
eservon holdn startn outn middle 100
lservop holdp stage1p 1e6
lservon holdn stage1n 1e6
cdrivep stage1p drivep 1
cdriven stage1n driven 1
vdrivep drivep vss dc 0 ac 0.5
edriven driven vss drivep vss -1

vdd vdd vss {vdd}
vvss vss 0 0

.control
set num_threads=1
save v(outp) v(outn) v(stage1p)
ac lin 1 1k 1k
let gain = mag(v(outp)-v(outn))
let gain_db = db(gain)
echo "gain = $&gain"
echo "gain_db = $&gain_db"
op
let gate = v(stage1p)
echo "stage1_dc = $&gate"
.endc
.end
