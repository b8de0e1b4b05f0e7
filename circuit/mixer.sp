* ==============================================================================
* mixer.sp : self-calibrating mixer, analog part with code pins
* ==============================================================================
* The calibration controller drives code4..code0 and cal_en, clocks the
* comparator with its gated clock cal_clk and reads cmp.

.subckt mixer vdd vss rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp

Xcore vdd vss rf gate lo_p lo_n lo_bias if_p if_n rep ibias en cal_en
+ code4 code3 code2 code1 code0                           mixer_core
Xterm rf vss                                              port_termination
Xbias vdd vss lo_bias en                                  lo_bias
Xref  vdd vss vref tap en cal_en                          reference_divider
Xcmp  vdd vss tap rep cal_clk cal_en en cmp               strongarm

.ends mixer
