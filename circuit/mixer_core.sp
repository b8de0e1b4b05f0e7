* ==============================================================================
* mixer_core.sp : transconductor, switching pair, loads and bias DAC
* ==============================================================================
* The drawn core. Its leaf blocks are included by the level above.

.subckt mixer_core vdd vss rf lo_p lo_n if_p if_n lo_bias ibias mirror en
+ code4 code3 code2 code1 code0

Xdac  vdd vss ibias mirror code4 code3 code2 code1 code0 en bias_dac
Xgm   vdd vss rf mirror tail en                           transconductor
Xsw   tail if_p if_n lo_p lo_n lo_bias vss                switching_pair
Xload vdd if_p if_n vss                                   if_load

.ends mixer_core
