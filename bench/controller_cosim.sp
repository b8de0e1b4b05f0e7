* ==============================================================================
* controller_cosim.sp : calibration controller co-simulated in Icarus
* ==============================================================================
* The run folder must hold calibration_cosim.vvp (a link to the build is
* enough). ngspice lowers the case of the path, so it stays lower-case.

.subckt calibration_controller_cosim vdd vss clk rst_n en cal_start cmp
+ code4 code3 code2 code1 code0 cal_en cal_done cal_clk

* Input bridges
* A single threshold at half the supply leaves no unknown band, so Icarus
* never sees a 0-x-1 pair of edges on clk during a slow ramp.
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(cal_start vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_en d_cal_start d_cmp] controller_input
.model controller_input adc_bridge
+ in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller
Acontroller [d_clk d_rst_n d_en d_cal_start d_cmp]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_en d_cal_done d_cal_clk] controller_logic
.model controller_logic d_cosim
+ simulation="ivlng" sim_args=["./calibration_cosim.vvp"] delay=0.2n

* Output bridges
Aoutputs [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_en d_cal_done d_cal_clk]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+  %vd(cal_en vss) %vd(cal_done vss) %vd(cal_clk vss)] controller_output
.model controller_output dac_bridge
+ out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n

.ends calibration_controller_cosim
