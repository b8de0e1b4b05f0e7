model_port: IF port impedance of the core
* ==============================================================================
* model_port.sp : IF port impedance of the core
* ==============================================================================
* en is low, so the switches are off and the ports see Rc and every
* capacitance on them. Equal and opposite AC currents make the port voltage
* the per-side differential impedance. The bench's own IF load is left off.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include code_pins.sp

.param ibias_dc=10u

* supply, references and ports
Vdd    vdd    0    {vdd}
Vref   vdd    vref 1.2
Ibias  ibias  0    {ibias_dc}
Ven    en     0    0
Rlop   lo_p   0    50
Rlon   lo_n   0    50
Rrf    rf     0    50
Ccmp   cmp    0    5f
Iacp   0      if_p DC 0 AC 0.5
Iacn   0      if_n DC 0 AC 0.5 180

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

.control
set num_threads=1
ac lin 1 100e6 100e6
let admittance = 1 / (v(if_p) - v(if_n))
let rc_port = 1 / real(admittance)
let c_port  = imag(admittance) / (2 * pi * 100e6)
print rc_port c_port
.endc
.end
