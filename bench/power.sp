power: active supply power with LO and RF running
* ==============================================================================
* power.sp : active supply power with LO and RF running
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

* supply current over two IF periods
* IBIAS flows from vdd through the DAC diode, so it is inside idd.
.meas tran idd       avg i(vdd) from=40n to=60n
.meas tran active_mw param='-1000*vdd*idd'

.tran 10p 60n 0 10p

.control
set num_threads=1
.endc
.end
