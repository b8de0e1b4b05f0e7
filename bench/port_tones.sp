port_tones: IF, gate, RF port and source tones at one RF frequency
* ==============================================================================
* port_tones.sp : IF, gate, RF port and source tones at one RF frequency
* ==============================================================================
* The stimulus of pins.sp with f_rf set by the run. Every tone of the LO, the
* RF and their IF is a multiple of 25 MHz from 1.85 to 2.0 GHz of RF, so the
* 40 ns window of curves/port_sweep.py holds whole periods of all of them.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

* curves/port_sweep.py reads port_tones.txt over 60 to 100 ns, so a shorter
* run must move its window too.

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
tran 10p 100n 0 10p
linearize v(if_p) v(if_n) v(xdut.gate) v(rf) v(rf_source)
set wr_singlescale
set wr_vecnames
wrdata port_tones.txt v(if_p) v(if_n) v(xdut.gate) v(rf) v(rf_source)
.endc
.end
