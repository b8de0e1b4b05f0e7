* ==============================================================================
* rf_port.sp : single-tone 50 ohm RF source
* ==============================================================================
* Set by available power. A deck silences it with rf_on=0.

.param rf_dbm=-40
.param rf_on=1
.param f_rf=1.9e9
.param rf_emf={rf_on*sqrt(8*50*1e-3*pwr(10, rf_dbm/10))}

Vrf      rf_source 0       SIN(0 {rf_emf} {f_rf})
Rrf      rf_source rf      50
