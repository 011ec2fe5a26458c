.subckt sahla_ota vdd vss ibias vcm inp inn outp outn
nota vdd vss ibias vcm inp inn outp outn ota_fit
.ends sahla_ota
