.subckt sahla_ota vdd vss ibias vcm inp inn outp outn
xbias vdd vss ibias tail etail nbias vbg inp inn reference body sahla_bias
xcore vdd vss inp inn stage1p stage1n cms reference vbg tail etail nd body sahla_core
xstage2 vdd vss stage1p stage1n outp outn nbias cms vbg sahla_stage2
xsense outp outn cms vcm reference vss sahla_cmsense
.ends sahla_ota
