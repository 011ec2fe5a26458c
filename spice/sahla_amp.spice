.subckt sahla_amp vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel8
+ tapp tapn inp inn cmsense cms

xbias vdd vss ibias tail etail nbias vbg inp inn reference sahla_bias
xcore vdd vss inp inn stage1p stage1n cms reference vbg tail etail nd sahla_core
xstage2 vdd vss stage1p stage1n voutp voutn nbias cms vbg sahla_stage2
xsense voutp voutn cmsense vcm reference vss sahla_cmsense

* each string runs to the opposite output
xfeedbackp vinp voutn tapp g2 g2b g8 g8b vdd vss sahla_feedback
xfeedbackn vinn voutp tapn g2 g2b g8 g8b vdd vss sahla_feedback
xswitch vdig vss sel2 sel8 g2 g2b g8 g8b sahla_switch
.ends sahla_amp
