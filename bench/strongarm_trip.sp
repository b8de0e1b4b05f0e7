* strongarm trip point, kickback and power-down testbench
* ==============================================================================
* strongarm_trip.sp : comparator trip point, kickback and hold
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/strongarm.sp

.param vdd    = 1.8
.param period = 50n
.param span   = 5m
.param common = 0.2
.csparam period = {period}
.csparam fire0  = {period / 2 + 0.25n}

* The held gates float while the latch fires, and the default reltol loses
* enough of their charge to flip decisions within 5 mV.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The DUT has its own supply so that its power-down current is read alone.

Vdut    vdd_dut   0 {vdd}
Vbench  vdd_bench 0 {vdd}

* The clock runs on through power-down and stops low at 4590 ns, so that the
* last window reads leakage alone. A running clock pushes about 1 nA from clk
* into vdd, which would read as a negative supply current.
Vclk    clk_wave  0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Bclk    clk_src   0 v = v(clk_wave) * (time < 4590n ? 1 : 0)
Rclk    clk_src   clk 50
Vcal    cal_src   0 {vdd}
Rcal    cal_src   cal_en 50
Ven     en_src    0 pwl(0 {vdd} 4210n {vdd} 4210.5n 0)
Ren     en_src    en 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The differential (inp minus inn) holds at +span for four firings, falls to
* -span over 40 firings and climbs back over 40 more. Both sources rise to
* vdd in power-down, as the divider tap and the replica node do.

Vtap    inp_src   0 pwl(0 {vdd-common} 4210n {vdd-common} 4220n {vdd})
Vrep    inn_src   0 pwl(0 {vdd-common-span} 200n {vdd-common-span} 2200n {vdd-common+span}
+                       4200n {vdd-common-span} 4210n {vdd-common-span} 4220n {vdd})

* Real source impedances, with the decoupling of the replica and divider
Rtap    inp_src   inp_a 17k
Rrep    inn_src   inn_a 800
XCtap   inp_a     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCrep   inn_a     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Reference copy, both inputs on 800 ohm, so kickback is common mode
Rtap_s  inp_src   inp_s 800
Rrep_s  inn_src   inn_s 800
XCtap_s inp_s     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCrep_s inn_s     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Known-answer copy, as the reference with inp raised by 2 mV, must trip
* 2 mV below it
Vknown  inp_src_k inp_src 2m
Rtap_k  inp_src_k inp_k 800
Rrep_k  inn_src   inn_k 800
XCtap_k inp_k     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCrep_k inn_k     vdd_bench sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Comparators and loads
* ------------------------------------------------------------------------------

Xa      vdd_dut   0 inp_a inn_a clk cal_en en cmp_a strongarm
Xs      vdd_bench 0 inp_s inn_s clk cal_en en cmp_s strongarm
Xk      vdd_bench 0 inp_k inn_k clk cal_en en cmp_k strongarm

* 5 fF of route and one sky130_fd_sc_hd__inv_1-sized input on each output
Cla     cmp_a     0 5f
XLa_n   load_a cmp_a 0         0         sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XLa_p   load_a cmp_a vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cla2    load_a    0 2f
Cls     cmp_s     0 5f
XLs_n   load_s cmp_s 0         0         sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XLs_p   load_s cmp_s vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cls2    load_s    0 2f
Clk     cmp_k     0 5f
XLk_n   load_k cmp_k 0         0         sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XLk_p   load_k cmp_k vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Clk2    load_k    0 2f

* Latches start low, so the first firing must set them
.ic v(cmp_a)=0 v(xa.cmp_b)={vdd} v(cmp_s)=0 v(xs.cmp_b)={vdd} v(cmp_k)=0 v(xk.cmp_b)={vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* A flip is traced back to the falling edge that fired it. The trip lies
* between the differential at that firing and at the one before.

.control
set num_threads=1
save v(cmp_a) v(cmp_s) v(cmp_k) v(inp_src) v(inn_src) v(inn_a) v(vdd_bench) i(vdut)
tran 0.5n 4800n

let half = v(vdd_bench)[0] / 2
meas tran t_set    when v(cmp_a)=$&half rise=1 from=20n   to=200n
meas tran t_down_a when v(cmp_a)=$&half fall=1 from=200n  to=2250n
meas tran t_up_a   when v(cmp_a)=$&half rise=1 from=2200n to=4250n
meas tran t_down_s when v(cmp_s)=$&half fall=1 from=200n  to=2250n
meas tran t_up_s   when v(cmp_s)=$&half rise=1 from=2200n to=4250n
meas tran t_down_k when v(cmp_k)=$&half fall=1 from=200n  to=2250n
meas tran t_up_k   when v(cmp_k)=$&half rise=1 from=2200n to=4250n
meas tran hold_min min v(cmp_a) from=4215n to=4800n
meas tran idd_pd   avg i(vdut)  from=4650n to=4800n

let kick = v(inn_a) - v(inn_src)
meas tran kick_high max kick from=20n to=200n
meas tran kick_low  min kick from=20n to=200n

let diff = v(inp_src) - v(inn_src)
let f_down_a = fire0 + period * floor((t_down_a - fire0) / period)
let f_up_a   = fire0 + period * floor((t_up_a   - fire0) / period)
let f_down_s = fire0 + period * floor((t_down_s - fire0) / period)
let f_up_s   = fire0 + period * floor((t_up_s   - fire0) / period)
let f_down_k = fire0 + period * floor((t_down_k - fire0) / period)
let f_up_k   = fire0 + period * floor((t_up_k   - fire0) / period)

meas tran d_down_a1 find diff at=$&f_down_a
let f0 = f_down_a - period
meas tran d_down_a0 find diff at=$&f0
meas tran d_up_a1   find diff at=$&f_up_a
let f0 = f_up_a - period
meas tran d_up_a0   find diff at=$&f0
meas tran d_down_s1 find diff at=$&f_down_s
let f0 = f_down_s - period
meas tran d_down_s0 find diff at=$&f0
meas tran d_up_s1   find diff at=$&f_up_s
let f0 = f_up_s - period
meas tran d_up_s0   find diff at=$&f0
meas tran d_down_k1 find diff at=$&f_down_k
let f0 = f_down_k - period
meas tran d_down_k0 find diff at=$&f0
meas tran d_up_k1   find diff at=$&f_up_k
let f0 = f_up_k - period
meas tran d_up_k0   find diff at=$&f0

let trip_down_mv   = 500 * (d_down_a0 + d_down_a1)
let trip_up_mv     = 500 * (d_up_a0 + d_up_a1)
let trip_mv        = (trip_down_mv + trip_up_mv) / 2
let hysteresis_mv  = trip_up_mv - trip_down_mv
let trip_sym_mv    = 250 * (d_down_s0 + d_down_s1 + d_up_s0 + d_up_s1)
let trip_shift_mv  = trip_mv - trip_sym_mv
let known_error_mv = 250 * (d_down_k0 + d_down_k1 + d_up_k0 + d_up_k1) - trip_sym_mv + 2
let kickback_mv    = 1000 * max(abs(kick_high), abs(kick_low))
let decision_ns    = 1e9 * max(t_down_a - f_down_a, t_up_a - f_up_a)
let first_ns       = 1e9 * (t_set - fire0)
let hold_min_v     = hold_min
let pd_leak_ua     = -1e6 * idd_pd

print trip_mv trip_up_mv trip_down_mv hysteresis_mv trip_sym_mv trip_shift_mv known_error_mv
print kickback_mv decision_ns first_ns hold_min_v pd_leak_ua
.endc

.end
