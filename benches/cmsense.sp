sense midpoint against the outputs' mean, outputs 0.2 V apart around 0.6 V
xdut outp outn cms vcm reference vss sahla_cmsense

voutp outp vss 0.7
voutn outn vss 0.5
vvcm vcm vss 0.6
vvss vss 0 0

.control
set num_threads=1
op
let error = 1000*(v(cms) - (v(outp) + v(outn))/2)
echo "sense_error_mv = $&error"
.endc
.end
