noise_state: output noise at IF with the switches frozen
* ==============================================================================
* noise_state.sp : output noise at IF with the switches frozen
* ==============================================================================
* The LO sources are silent and 1 H feeds hold the switch gates at one
* instant of the LO swing. The feeds are open at IF, so the gate networks
* keep their own noise.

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

.noise v(if_p,if_n) Vrf lin 3 90meg 110meg 1

.control
set num_threads=1
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_state.txt all
.endc
.end
