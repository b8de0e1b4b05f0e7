compression: RF power staircase for input 1 dB compression
* ==============================================================================
* compression.sp : RF power staircase for input 1 dB compression
* ==============================================================================
* RF steps from -30 to 0 dBm of available power, 1 dB every 30 ns, in one
* transient. Each step is measured over its last 20 ns.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include code_pins.sp

.param f_rf=1.9e9
* The compression post command in signoff/mixer.toml repeats the staircase
* (start, step, count, timing), so change them together.
.param step_start=20n
.param step_time=30n

* RF port, EMF stepped in available power
Brf      rf_source 0 V = sqrt(8*50*1e-3*pwr(10, (-30 + min(30, max(0, floor((time-step_start)/step_time))))/10))
+                       * sin(2*3.14159265358979*f_rf*time)
Rrf      rf_source rf 50

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
tran 10p 950n 0 10p
linearize v(if_p) v(if_n)
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(if_p) v(if_n)
.endc
.end
