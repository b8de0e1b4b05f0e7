Calibration controller co-simulation smoke test
* ==============================================================================
* cosim_smoke.sp : one calibration against a stand-in comparator
* ==============================================================================
* Run from a folder that holds calibration_cosim.vvp, for example with
* make test-logic-cosim, which runs in build/cosim/smoke.

.param vdd    = 1.8
.param period = 50n
.param target = 20.4

.include ../../bench/controller_cosim.sp

* Supplies and stimulus
Vdd    vdd       0 {vdd}
Vclk   clk       0 PULSE(0 {vdd} {period/2} 0.5n 0.5n {period/2 - 0.5n} {period})
Vrst   rst_n     0 PWL(0 0 120n 0 120.5n {vdd})
Ven    en        0 PWL(0 0 160n 0 160.5n {vdd})
Vstart cal_start 0 PWL(0 0 310n 0 310.5n {vdd} 420n {vdd} 420.5n 0)
Vhalf  half      0 {vdd/2}

Xcontroller vdd 0 clk rst_n en cal_start cmp code4 code3 code2 code1 code0 cal_en cal_done
+ cal_clk calibration_controller_cosim

* Stand-in comparator
* The code is weighed from the pin voltages, compared with target and
* registered on the falling edge of the gated clock cal_clk, as the StrongARM
* latch fires.
Bweight weight 0 V = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
Bdecide decision 0 V = {vdd} * 0.5 * (1 + tanh(20 * (v(weight) - {target})))
Asample [%v(decision) %v(cal_clk)] [d_decision d_cal_clk] stand_in_input
Aclk_n  d_cal_clk d_cal_clk_n stand_in_inverter
Afire   d_decision d_cal_clk_n NULL NULL d_cmp NULL stand_in_latch
Aresult [d_cmp] [cmp] stand_in_output
.model stand_in_input    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model stand_in_inverter d_inverter rise_delay=10p fall_delay=10p
.model stand_in_latch    d_dff clk_delay=50p set_delay=10p reset_delay=10p ic=0
.model stand_in_output   dac_bridge out_low=0 out_high={vdd} input_load=1f t_rise=0.2n t_fall=0.2n

.control
set num_threads=1
save clk cal_clk cal_start cal_en cal_done code4 code3 code2 code1 code0 half
tran 0.5n 2u

* Measures
* Every result starts at -1, because a failed meas keeps the old value.
let t_request = -1
let t_done    = -1
let done_end  = -1
let en_end    = -1
let bit4      = -1
let bit3      = -1
let bit2      = -1
let bit1      = -1
let bit0      = -1
let clock_before = -1
let clock_after  = -1
let clock_edges  = -1
meas tran t_request when v(cal_start)=v(half) rise=1
meas tran t_done    when v(cal_done)=v(half)  rise=1
meas tran done_end  find v(cal_done) at=1.95u
meas tran en_end    find v(cal_en)   at=1.95u
meas tran bit4      find v(code4)    at=1.95u
meas tran bit3      find v(code3)    at=1.95u
meas tran bit2      find v(code2)    at=1.95u
meas tran bit1      find v(code1)    at=1.95u
meas tran bit0      find v(code0)    at=1.95u
meas tran clock_before max  v(cal_clk) from=130n to=300n

* cal_clk must pulse on the start edge and every edge up to commit, 26 in
* all, and stay low after the commit edge while clk runs on.
meas tran clock_edges  when v(cal_clk)=v(half) rise=26
let quiet_from = t_done + 30n
meas tran clock_after  max  v(cal_clk) from=$&quiet_from to=1.95u

* The request sits between two clock edges, so the whole periods from it
* to cal_done are the cycles from the start edge.
let half_level = v(half)[0]
let code   = 16*(bit4 gt half_level) + 8*(bit3 gt half_level) + 4*(bit2 gt half_level) + 2*(bit1 gt half_level) + (bit0 gt half_level)
let cycles = floor((t_done - t_request) / 50n)
echo "code = $&code"
echo "cycles = $&cycles"

if t_request lt 0 or t_done lt 0 or done_end lt half_level or en_end gt half_level
  echo "error: the calibration did not finish"
  quit 1
end
if code ne 20 or cycles ne 25
  echo "error: expected code 20 after 25 cycles"
  quit 1
end
if clock_before lt 0 or clock_before gt half_level or clock_after lt 0 or clock_after gt half_level
  echo "error: cal_clk toggled outside the calibration"
  quit 1
end
if clock_edges lt t_request or clock_edges gt t_done + 1n
  echo "error: cal_clk gave fewer than 26 edges in the calibration"
  quit 1
end
quit 0
.endc

.end
