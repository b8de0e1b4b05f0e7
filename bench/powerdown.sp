powerdown: supply current with enable low and the clock running
* ==============================================================================
* powerdown.sp : supply current with enable low and the clock running
* ==============================================================================
* The controller is its routed netlist of kit cells on the same vdd,
* because a co-simulated controller draws no supply current.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/flow/calibration_controller.sp
.include sources.sp
.include clock.sp
.include rf_port.sp

.param en_start=0
.param t_en=1u

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* calibration controller, kit cells
Xctl vdd 0 clk rst_n en cal_start cmp code4 code3 code2 code1 code0 cal_en cal_done
+ cal_clk calibration_controller_cells

* reset, then idle
Vrst     rst_source   0 PWL(0 0 110n 0 110.5n {vdd})
Rrst     rst_source   rst_n 50
Vstart   start_source 0 0
Rstart   start_source cal_start 50

* code and enable loads, one standard-cell input each
Ccode4   code4  0 2f
Ccode3   code3  0 2f
Ccode2   code2  0 2f
Ccode1   code1  0 2f
Ccode0   code0  0 2f
Ccal_en  cal_en 0 2f
Ccal_done cal_done 0 5f

* supply current over four clock periods
.meas tran idd    avg i(vdd) from=300n to=500n
.meas tran idd_ua param='-1e6*idd'

.tran 0.1n 500n 0 0.1n

.control
set num_threads=1
.endc
.end
