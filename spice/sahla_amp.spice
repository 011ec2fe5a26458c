.subckt sahla_amp vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
+ tapp tapn inp inn cmsense cms

xbias vdd vss ibias tail etail nbias vbg inp inn reference body sahla_bias
xcore vdd vss inp inn stage1p stage1n cms reference vbg tail etail nd body sahla_core
xstage2 vdd vss stage1p stage1n outp outn nbias cms vbg sahla_stage2
xsense outp outn cmsense vcm reference vss sahla_cmsense
xreservoir outp outn voutp voutn vss sahla_reservoir

* each string runs to the opposite output of the OTA, ahead of the reservoir
xfeedbackp vinp outn tapp g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xfeedbackn vinn outp tapn g2 g2b g4 g4b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel4 sel8 g2 g2b g4 g4b g8 g8b sahla_switch
.ends sahla_amp
