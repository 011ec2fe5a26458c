.subckt sahla vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
xamp vdd vss vdig ibias vcm vinp vinn voutp voutn sel2 sel4 sel8
+ inp inn inp inn cms cms sahla_amp
.ends sahla
