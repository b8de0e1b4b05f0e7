loads: IF load resistance at the loads
* ==============================================================================
* loads.sp : IF load resistance at the loads
* ==============================================================================
* The mixer is disabled, so M1 and the switches are off, and 1 mA per side is
* drawn from the outputs, as in operation. Rc is the drop over the current.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* supply, everything disabled
Vdd      vdd       0       {vdd}
Ven      en        0       0
Vcal_en  cal_en    0       0
Vcode4   code4     0       0
Vcode3   code3     0       0
Vcode2   code2     0       0
Vcode1   code1     0       0
Vcode0   code0     0       0
Ibias    ibias     0       0
Vref     vdd       vref    1.2
Vcal_clk cal_clk   0       0

* ports at rest
Rrf      rf        0       50
Rlop     lo_p      0       50
Rlon     lo_n      0       50

* load test currents
Iloadp   if_p      0       1m
Iloadn   if_n      0       1m

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

.control
set num_threads=1
op
let rc_p_ohm = (v(vdd)-v(if_p))/1e-3
let rc_n_ohm = (v(vdd)-v(if_n))/1e-3
print rc_p_ohm rc_n_ohm
.endc
.end
