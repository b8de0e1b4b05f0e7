lo_drive: switch gate swing at the LO drive
* ==============================================================================
* lo_drive.sp : switch gate swing at the LO drive
* ==============================================================================
* The schematics of the pair and lo_bias with the LO ports, its tail an ideal
* current and its drains held at their running level. The peak gate voltage
* against vss is what the LO drive must keep within the devices' rating.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/switching_pair.sp
.include ../circuit/lo_bias.sp
.include sources.sp

.param i_tail=2m
.option klu

* pair with a running tail
Xsw    tail  if_p if_n lo_p lo_n lo_bias 0 switching_pair
Xbias  vdd   0 lo_bias en lo_bias
Itail  tail  0 {i_tail}
Vholdp if_p  0 {vdd-0.2}
Vholdn if_n  0 {vdd-0.2}

* IBIAS has no DAC to sink into here
Rib    ibias 0 10k

.control
set num_threads=1
save v(xsw.gate_p) v(xsw.gate_n) v(tail)
tran 5p 30n 0 5p
meas tran gate_peak_v max v(xsw.gate_p) from=20n to=30n
meas tran gate_low_v  min v(xsw.gate_p) from=20n to=30n
let gate_source = v(xsw.gate_p) - v(tail)
meas tran gate_source_peak_v max gate_source from=20n to=30n
.endc
.end
