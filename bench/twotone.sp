twotone: two-tone intermodulation at the code on pins
* ==============================================================================
* twotone.sp : two-tone intermodulation at the code on pins
* ==============================================================================
* Tones at 1.90 and 1.91 GHz, -20 dBm each. The IF tones fall at 100 and
* 110 MHz and the third-order products at 90 and 120 MHz, all on the 10 MHz
* grid of a 100 ns window.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include code_pins.sp

* The intercept post command in signoff/mixer.toml repeats the default
* rf_dbm and the 50 to 150 ns window, so change them together.
.param rf_dbm=-20
.param f_first=1.9e9
.param f_second=1.91e9
.param rf_emf={sqrt(8*50*1e-3*pwr(10, rf_dbm/10))}

* RF port, two tones in series behind 50 ohm
Vrf      rf_source rf_second SIN(0 {rf_emf} {f_first})
Vrf2     rf_second 0         SIN(0 {rf_emf} {f_second})
Rrf      rf_source rf        50

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
tran 5p 150n 0 5p
linearize v(if_p) v(if_n)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(if_p) v(if_n)
.endc
.end
