isolation: LO leakage to the RF port
* ==============================================================================
* isolation.sp : LO leakage to the RF port
* ==============================================================================
* The RF source is silent, so the 1.8 GHz tone at rf is all LO leakage into
* the 50 ohm port.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

.param rf_on=0

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
tran 5p 60n 0 5p
linearize v(rf)
set wr_singlescale
set wr_vecnames
wrdata isolation.txt v(rf)
.endc
.end
