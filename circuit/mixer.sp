* ==============================================================================
* mixer.sp : self-calibrating mixer, analog part with code pins
* ==============================================================================
* The calibration controller drives code4..code0 and cal_en and reads cmp.

.subckt mixer vdd vss rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en clk cmp

Xcore vdd vss rf lo_p lo_n if_p if_n lo_bias ibias mirror en
+ code4 code3 code2 code1 code0                           mixer_core
Xterm rf vss                                              port_termination
Xbias vdd vss lo_bias en                                  lo_bias
Xrep  vdd vss mirror lo_bias rep en cal_en                replica
Xref  vdd vss vref tap en cal_en                          reference_divider
Xcmp  vdd vss tap rep clk cal_en en cmp                   strongarm

.ends mixer
