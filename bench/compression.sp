compression: RF power staircase for input 1 dB compression
* ==============================================================================
* compression.sp : RF power staircase for input 1 dB compression
* ==============================================================================
* RF steps from -30 to 0 dBm of available power, one step every 30 ns, in
* one transient. Each step is measured over its last 20 ns. The steps are
* 1 dB apart over the small-signal start (-30 to -28 dBm) and from -8 dBm
* up, which holds the knee at every corner, and 2 dB apart in between.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include code_pins.sp

.param f_rf=1.9e9
* The compression post command in signoff/mixer.toml repeats the staircase
* (start, steps, coarse band, timing), so change them together.
.param step_start=20n
.param step_time=30n
.param start_dbm=-30
.param step_db=1
.param steps=21
.param coarse_db=2
.param coarse_first=3
.param coarse_count=10

* RF port, EMF stepped in available power
Brf      rf_source 0 V = sqrt(8*50*1e-3*pwr(10, rf_level(min(steps-1, max(0, floor((time-step_start)/step_time))))/10))
+                       * sin(2*3.14159265358979*f_rf*time)
.func rf_level(index) {start_dbm + step_db*index + (coarse_db-step_db)*min(coarse_count, max(0, index-coarse_first+1))}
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
tran 10p 650n 0 10p
linearize v(if_p) v(if_n)
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(if_p) v(if_n)
.endc
.end
