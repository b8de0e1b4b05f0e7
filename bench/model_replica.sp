model_replica: DAC current and replica drop against code
* ==============================================================================
* model_replica.sp : DAC current and replica drop against code
* ==============================================================================
* As in a calibration, the LO is parked and cal_en is high. The mirror node
* is driven through a 0 V source, so its current is the DAC's. An AC current
* into rep gives the replica node's resistance and capacitance. The DAC's
* line comes from codes 0 and 31, the drop's ratio from the stored code.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include code_pins.sp

.param lo_on=0
.param cal_en_level=1

* core blocks on the bias path
Xdac  vdd 0 ibias dac_out code4 code3 code2 code1 code0 en bias_dac
Vdac  dac_out mirror 0
Xgm   vdd 0 rf mirror gate tail en transconductor
Xsw   tail if_p if_n lo_p lo_n lo_bias 0 switching_pair
Xload vdd if_p if_n 0 if_load
Xrep  vdd 0 mirror rep en cal_en replica
Xbias vdd 0 lo_bias en lo_bias
Xref  vdd 0 vref tap en cal_en reference_divider
Rrf   rf 0 50
Irep  0 rep DC 0 AC 1

.control
set num_threads=1
op
let i_dac_code = i(vdac)
let drop_code  = v(vdd) - v(rep)
let tap_drop   = v(vdd) - v(tap)
print i_dac_code drop_code tap_drop
ac lin 1 10e6 10e6
let tau_rep = imag(1 / v(rep)) / (2 * pi * 10e6) / real(1 / v(rep))
print tau_rep

* the lowest and highest codes set the DAC's line
alterparam code=0
reset
op
let i_dac_low = i(vdac)
print i_dac_low
alterparam code=31
reset
op
let i_dac_high = i(vdac)
print i_dac_high
.endc
.end
