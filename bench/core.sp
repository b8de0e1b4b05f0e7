core: drawn core alone with the code on pins
* ==============================================================================
* core.sp : drawn core alone with the code on pins
* ==============================================================================
* No calibration: code 16, a 10 uA IBIAS and the lo_bias block set the
* tail current. The tone post command in signoff/mixer_core.toml reads
* core.txt over 60 to 80 ns.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lo_bias.sp
.include ../circuit/port_termination.sp
.include sources.sp
.include rf_port.sp
.include code_pins.sp

* device under test
Xcore vdd 0 rf gate lo_p lo_n lo_bias if_p if_n rep ibias en cal_en
+ code4 code3 code2 code1 code0 mixer_core
Xterm rf 0 port_termination
Xbias vdd 0 lo_bias en lo_bias

.control
set num_threads=1
tran 5p 80n 0 5p
linearize v(if_p) v(if_n) v(gate)
set wr_singlescale
set wr_vecnames
wrdata core.txt v(if_p) v(if_n) v(gate)
.endc
.end
