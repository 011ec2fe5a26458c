.subckt sahla vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel8
xota vdd vss ibias vcm inp inn voutp voutn sahla_ota

* each string runs to the opposite output
xfeedbackp vinp voutn inp g2 g2b g8 g8b vdd vss sahla_feedback
xfeedbackn vinn voutp inn g2 g2b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel8 g2 g2b g8 g8b sahla_switch
.ends sahla
