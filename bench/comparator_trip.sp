comparator_trip: comparator trip point on the drawn level, through its pins
* ==============================================================================
* comparator_trip.sp : comparator trip point through the level's pins
* ==============================================================================
* The code is held and cal_en raised, so the replica and the divider run as
* in a calibration, and the comparator fires on every falling edge of
* cal_clk. VREF is swept so the tap moves 15 mV either side of its own
* level, about 1 mV a firing, and back.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

.param lo_on=0
.param rf_on=0
.param cal_en_level=1
.param cal_clk_on=1
.param vref_sweep=88m
.param t_settle=300n
.param t_sweep=1.5u
.csparam t_start = {t_settle}
.csparam period = 50n
.csparam fire0  = 25.25n
.csparam t_top  = {t_settle+t_sweep}
.csparam t_end  = {t_settle+2*t_sweep}

* The comparator's sampled inputs float while it fires, and the default
* reltol loses enough of their charge to flip decisions within 5 mV.
.option reltol=1e-4
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

* The truncation error sets the steps at each firing, so the 0.5 ns limit
* only spans the quiet half-periods between them.
.tran 0.2n {t_settle+2*t_sweep} 0 0.5n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* diff is the tap over the replica node, so cmp is high while it is
* positive. A flip is traced back to the falling edge that fired it, and the
* trip lies between diff at that firing and at the one before. Averaging the
* falling and rising sweeps takes out the hysteresis.

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let diff = v(xdut.tap) - v(xdut.rep)
meas tran t_down when v(cmp)=$&half fall=1 from=$&t_start to=$&t_top
meas tran t_up   when v(cmp)=$&half rise=1 from=$&t_top    to=$&t_end
let f_down = fire0 + period * floor((t_down - fire0) / period)
let f_up   = fire0 + period * floor((t_up   - fire0) / period)
meas tran d_down1 find diff at=$&f_down
let f0 = f_down - period
meas tran d_down0 find diff at=$&f0
meas tran d_up1   find diff at=$&f_up
let f0 = f_up - period
meas tran d_up0   find diff at=$&f0
meas tran start avg diff from=250n to=300n
let trip_down_mv  = 500 * (d_down0 + d_down1)
let trip_up_mv    = 500 * (d_up0 + d_up1)
let trip_mv       = (trip_down_mv + trip_up_mv) / 2
let hysteresis_mv = trip_down_mv - trip_up_mv
let step_mv       = 1000 * abs(d_down1 - d_down0)
let start_mv      = 1000 * start
print trip_mv trip_down_mv trip_up_mv hysteresis_mv step_mv start_mv
.endc

.end
