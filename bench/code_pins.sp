* ==============================================================================
* code_pins.sp : stored code, calibration enable and comparator clock on pins
* ==============================================================================

.param code=16
.param cal_en_level=0

* code bits, through 50 ohm
Vcode4   code4_source 0    {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3   code3_source 0    {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2   code2_source 0    {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1   code1_source 0    {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0   code0_source 0    {vdd*(code-2*floor(code/2))}
Rcode4   code4_source code4 50
Rcode3   code3_source code3 50
Rcode2   code2_source code2 50
Rcode1   code1_source code1 50
Rcode0   code0_source code0 50
Vcal_en  cal_en_source 0   {vdd*cal_en_level}
Rcal_en  cal_en_source cal_en 50

* comparator clock, low as between calibrations
* cal_clk_on=1 runs it at 20 MHz with 0.5 ns edges, falling at 25 ns.
.param cal_clk_on=0
Vcal_clk cal_clk_source 0  PULSE(0 {vdd*cal_clk_on} 0 0.5n 0.5n 24.5n 50n)
Rcal_clk cal_clk_source cal_clk 50
