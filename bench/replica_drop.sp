replica_drop: replica load drop at the code on pins
* ==============================================================================
* replica_drop.sp : replica load drop at the code on pins
* ==============================================================================
* cal_en is held high on its pin, so the replica and the divider run as in
* the last cycles of a calibration. cal_clk is held low, so the comparator
* fires once and then keeps its input switches open, and the drop is read
* without its kickback.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

.param lo_on=0
.param rf_on=0
.param cal_en_level=1

* The comparator's sampled inputs float while it fires, and the default
* reltol loses enough of their charge to flip decisions within 5 mV.
.option reltol=1e-4

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.meas tran drop_mv avg par('1000*(v(vdd)-v(xdut.rep))') from=150n to=250n
.meas tran tap_mv  avg par('1000*(v(vdd)-v(xdut.tap))') from=150n to=250n
.meas tran ibias_v avg v(ibias) from=150n to=250n

.tran 0.2n 250n 0 0.2n

.control
set num_threads=1
.endc
.end
