calibrate: one calibration with the controller co-simulated
* ==============================================================================
* calibrate.sp : one calibration with the controller co-simulated
* ==============================================================================
* LO and RF are parked at their DC bias, as at the start of a burst.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include clock.sp
.include rf_port.sp
.include controller_cosim.sp

.param lo_on=0
.param rf_on=0
.param t_start=60n
.param t_stop=1.4u

* The comparator's sampled inputs float while it fires, and the default
* reltol loses enough of their charge to flip decisions within 5 mV.
.option reltol=1e-4

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device, here only the controller and its bridges. xtrtol puts back
* the analog default, which left every code, cycle count and drop of the
* calibration samples unchanged.
.option xtrtol=7

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* calibration controller
Xctl vdd 0 clk rst_n en cal_start cmp code4 code3 code2 code1 code0 cal_en cal_done
+ cal_clk calibration_controller_cosim

* reset and start, 0.5 ns edges through 50 ohm
Vrst     rst_source   0 PWL(0 0 40n 0 40.5n {vdd})
Rrst     rst_source   rst_n 50
Vstart   start_source 0 PWL(0 0 {t_start} 0 {t_start+0.5n} {vdd} {t_start+100n} {vdd} {t_start+100.5n} 0)
Rstart   start_source cal_start 50

* results
* cal_done glitches in the first nanosecond, before the co-simulated
* controller settles its outputs, so its rising edge is searched from t_start.
.meas tran t_first  when v(clk)='vdd/2' rise=1 from={t_start}
.meas tran t_done   when v(cal_done)='vdd/2' rise=1 from={t_start}
.meas tran cycles   param='floor((t_done-t_first)/50n+0.5)'
.meas tran bit4     find v(code4) at='t_stop-10n'
.meas tran bit3     find v(code3) at='t_stop-10n'
.meas tran bit2     find v(code2) at='t_stop-10n'
.meas tran bit1     find v(code1) at='t_stop-10n'
.meas tran bit0     find v(code0) at='t_stop-10n'
.meas tran code     param='(bit4>vdd/2)*16+(bit3>vdd/2)*8+(bit2>vdd/2)*4+(bit1>vdd/2)*2+(bit0>vdd/2)'
.meas tran drop_start_mv avg par('1000*(v(vdd)-v(xdut.rep))') from='t_start+150n' to='t_start+200n'

.tran 0.2n {t_stop} 0 0.5n

.control
set num_threads=1
.endc
.end
