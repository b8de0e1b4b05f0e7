wake: enable to gain with the stored code
* ==============================================================================
* wake.sp : enable to gain with the stored code
* ==============================================================================
* en and IBIAS are low for 100 ns with LO and RF running, then rise.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

* The settling post command in signoff/mixer.toml repeats t_en and the
* final window, so change them together.
.param en_start=0
.param t_en=100n

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
* 10 ps is 55 points an LO period; against 5 ps it moved the tt gain by
* 0.01 dB on the extracted core
tran 10p 500n 0 10p
linearize v(if_p) v(if_n)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(if_p) v(if_n)
.endc
.end
