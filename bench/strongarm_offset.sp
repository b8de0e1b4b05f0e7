* strongarm input offset under mismatch
* ==============================================================================
* strongarm_offset.sp : comparator trip point of one mismatch sample
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuit/strongarm.sp

.param vdd    = 1.8
.param period = 50n
.param span   = 12m
.param common = 0.2
.csparam period = {period}
.csparam fire0  = {period / 2 + 0.25n}

* The held gates float while the latch fires, and the default reltol loses
* enough of their charge to flip decisions within 5 mV.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd     vdd       0 {vdd}
Vclk    clk_src   0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk    clk_src   clk 50
Vcal    cal_src   0 {vdd}
Rcal    cal_src   cal_en 50
Ven     en_src    0 {vdd}
Ren     en_src    en 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The differential (inp minus inn) holds at +span for four firings, falls to
* -span over 48 firings and climbs back over 48 more, 0.5 mV a firing.

Vtap    inp_src   0 {vdd-common}
Vrep    inn_src   0 pwl(0 {vdd-common-span} 200n {vdd-common-span} 2600n {vdd-common+span}
+                       5000n {vdd-common-span})

Rtap    inp_src   inp 17k
Rrep    inn_src   inn 800
XCtap   inp       vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCrep   inn       vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

Xdut    vdd       0 inp inn clk cal_en en cmp strongarm

* 5 fF of route and one sky130_fd_sc_hd__inv_1-sized input
Cload   cmp       0 5f
XL_n    load cmp  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL_p    load cmp  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cload2  load      0 2f

.ic v(cmp)=0 v(xdut.cmp_b)={vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* A flip is traced back to the falling edge that fired it. The trip lies
* between the differential at that firing and at the one before.

.control
set num_threads=1
save v(cmp) v(inp_src) v(inn_src) v(vdd)
tran 0.5n 5000n

let half = v(vdd)[0] / 2
meas tran t_down when v(cmp)=$&half fall=1 from=200n  to=2650n
meas tran t_up   when v(cmp)=$&half rise=1 from=2600n to=5000n

let diff   = v(inp_src) - v(inn_src)
let f_down = fire0 + period * floor((t_down - fire0) / period)
let f_up   = fire0 + period * floor((t_up   - fire0) / period)

meas tran d_down1 find diff at=$&f_down
let f0 = f_down - period
meas tran d_down0 find diff at=$&f0
meas tran d_up1   find diff at=$&f_up
let f0 = f_up - period
meas tran d_up0   find diff at=$&f0

let trip_down_mv  = 500 * (d_down0 + d_down1)
let trip_up_mv    = 500 * (d_up0 + d_up1)
let trip_mv       = (trip_down_mv + trip_up_mv) / 2
let hysteresis_mv = trip_up_mv - trip_down_mv

print trip_mv trip_up_mv trip_down_mv hysteresis_mv
.endc

.end
