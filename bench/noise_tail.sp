noise_tail: switch tail noise at RF with the switches frozen
* ==============================================================================
* noise_tail.sp : switch tail noise at RF with the switches frozen
* ==============================================================================
* The same frozen state as noise_state, read at the switch tail at RF, where
* the generators ahead of the switches act on a real mixer.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include code_pins.sp

.param lo_on=0
.param v_gate_p=1.35
.param v_gate_n=1.35

* RF port
Vrf      rf_source 0 dc 0 ac 1
Rrf      rf_source rf 50

* frozen switch gates
Vfeed_p  feed_p 0 {v_gate_p}
Vfeed_n  feed_n 0 {v_gate_n}
Lfeed_p  feed_p xdut.xcore.xsw.gate_p 1
Lfeed_n  feed_n xdut.xcore.xsw.gate_n 1

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.noise v(xdut.xcore.tail) Vrf lin 3 1.8g 2.0g 1

.control
set num_threads=1
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_tail.txt all
.endc
.end
