differential pole of the reservoir into the ADC's 2 pF a side
xdut outp outn voutp voutn vss sahla_reservoir

* the OTA outputs as ideal sources around the common mode
vdrivep outp middle dc 0 ac 0.5
edriven outn middle outp middle -1
vmiddle middle vss 0.6
cadcp voutp vss 2p
cadcn voutn vss 2p
vvss vss 0 0

.control
set num_threads=1
save v(voutp) v(voutn)
ac dec 200 10k 100meg
let response = mag(v(voutp)-v(voutn))
meas ac pole_hz when response=0.7071067812 fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
.endc
.end
