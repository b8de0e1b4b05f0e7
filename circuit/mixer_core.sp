* ==============================================================================
* mixer_core.sp : drawn core, transconductor to loads with the replica
* ==============================================================================
* M1's gate is a port, because the gain is referred to it and the flat
* extraction renames inner nets.

.subckt mixer_core vdd vss rf gate lo_p lo_n lo_bias if_p if_n rep ibias en cal_en
+ code4 code3 code2 code1 code0

Xdac  vdd vss ibias mirror code4 code3 code2 code1 code0 en bias_dac
Xgm   vdd vss rf mirror gate tail en                      transconductor
Xsw   tail if_p if_n lo_p lo_n lo_bias vss                switching_pair
Xload vdd if_p if_n vss                                   if_load
Xrep  vdd vss mirror rep en cal_en                        replica

.ends mixer_core
