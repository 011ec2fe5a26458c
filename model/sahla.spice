* the instance xamp carries the same name as in spice/sahla.spice, so a bench probes xdut.xamp.outp on both
.subckt sahla vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
xamp vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8 sahla_model_amp
.ends sahla
.subckt sahla_model_amp vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
xota vdd vss ibias vcm inp inn outp outn sahla_ota
xreservoir outp outn voutp voutn vss sahla_reservoir

* each string runs to the opposite output of the OTA, ahead of the reservoir
xfeedbackp vinp outn inp g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xfeedbackn vinn outp inn g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch
.ends sahla_model_amp
