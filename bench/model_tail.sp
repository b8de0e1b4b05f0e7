model_tail: M1's tail voltage and current with the LO running
* ==============================================================================
* model_tail.sp : M1's operating point with the LO running
* ==============================================================================
* The core's blocks and the two around it are wired from their schematics,
* which the model script includes, because the extracted level renames M1.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

.param rf_on=0

.option klu

* core blocks
Xdac  vdd 0 ibias mirror code4 code3 code2 code1 code0 en bias_dac
Xgm   vdd 0 rf mirror gate tail en transconductor
Xsw   tail if_p if_n lo_p lo_n lo_bias 0 switching_pair
Xload vdd if_p if_n 0 if_load
Xrep  vdd 0 mirror rep en cal_en replica

* blocks around the core
Xterm rf 0 port_termination
Xbias vdd 0 lo_bias en lo_bias

.control
set num_threads=1
save v(tail) v(if_p) v(if_n) @m.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
tran 10p 30n 0 10p

* 18 LO periods
meas tran tail_v avg v(tail)  from=20n to=30n
meas tran i_s    avg @m.xgm.xm1.msky130_fd_pr__nfet_01v8[id] from=20n to=30n
let if_common = (v(if_p) + v(if_n)) / 2
meas tran if_v   avg if_common from=20n to=30n
.endc
.end
