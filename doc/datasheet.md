# umamixcal datasheet

Self-calibrating single-balanced downconversion mixer, SKY130

## 1 Description

umamixcal converts RF at 1.9 GHz to an IF of 100 MHz with an LO at 1.8 GHz,
for the burst receiver of a low-power SKY130 radio. A common-source
transconductor M1 is the output device of a 56:3 current mirror fed by a
5-bit current DAC. Its drain current is steered by an nfet switching pair
into two res_high_po loads Rc, filtered by MIM capacitors. The conversion
gain follows

    G = (2/pi) gm (Rc || rDS || 1/sC)

A start-up calibration holds the per-side load drop I Rc at 200 mV rather
than the current, so the spread of the resistors drops out of the gain and
only gm/Id of M1 and the switching loss remain. A one-eighth replica of M1
and one switch carries its current through 4 Rc. A StrongARM latch compares
the replica node with a tap of a 1.2 V reference, and a SAR controller trims
the DAC in 25 cycles of a 20 MHz clock. The code is kept in flops behind a
clock gate, so the mixer wakes from power-down with its gain and without a
new calibration.

The IP is delivered as hand-written SPICE (circuit/), the drawn core and the
drawn analog level around it as two klayout.db scripts (layout/mixer_core.py,
layout/mixer.py), the controller as synthesizable
SystemVerilog routed through the stock OpenROAD flow (rtl/, flow/), and a
real-number model (model/mixer_model.sv).

## 2 Features

- Conversion gain of 3 to 9 dB at every process, supply and temperature
  corner after calibration, held by the specification's rows on the
  extracted layout of the whole analog level.
- Calibration within 25 cycles of a 20 MHz clock, with the trimmed replica
  drop within 40 mV of 200 mV under mismatch, comparator offset included.
- Power-down near 1.3 uA with the code kept, and a wake to within 1 dB of the
  final IF amplitude in about 100 ns.
- LO-to-RF isolation near 100 dB with a balanced LO, about 63 dB with 0.5 dB
  and 5 degrees of LO imbalance.
- 4.0 mW from 1.8 V while active.
- No feedback amplifier and no self-biased block, so no stability or
  start-up condition applies.

## 3 Block diagram

The diagram shows the analog level (circuit/mixer.sp, drawn by
layout/mixer.py) and the controller beside it. The drawn core (mixer_core)
holds the bias DAC, the transconductor, the switching pair, the IF loads and
the replica leg with its switch-gate divider; the level adds the comparator,
the reference divider, the LO bias and the RF termination. The reference
divider's top is taken from R_rep's supply head by a sense line that
carries only the divider's current, so the tap and the replica share one
supply point.

```
 vdd ----+-----------+---------------+
         |           |               +---- sense ------+
         Rc          Rc            4 Rc              1 unit
         |           |               |                 +---- tap
 if_p ---+           +--- if_n       +---- rep       5 units
         |           |               |                 |
 lo_p -||- M2       M3 -||- lo_n    M2r -- 0.86 vdd   vref
          \         /                |
            tail                    M1r -- mirror      rep, tap --> StrongARM --> cmp
             |                                                          |
 rf --+-||-- M1 -- R_b -- mirror <-- bias_dac <-- code4..0 <-- controller
      |                                                       (clk, rst_n, en,
    50 ohm                                                     cal_start, cal_done)
```

### 3.1 Layout and matching

The analog level measures 160.0 by 302.0 um (48320 um2) and the core
inside it 137.3 by 145.1 um. Both pass the kit's DRC and LVS in the CI run
of section 5. The matched groups are placed by the layout scripts as the
table gives.

| group | arrangement |
|---|---|
| M1, M1r and M_ref | one diffusion of 2.08/0.25 fingers, in the order 4 vss dummies, 28 of M1, an off dummy, 2 of M_ref, M1r's 7 centred on the row, an off dummy, 1 of M_ref, an off dummy, 28 of M1 and 4 vss dummies |
| M2, M3 | two-finger units in ABBA order on each side of M2r's 10 fingers, in one diffusion closed by off dummies |
| Rcp, Rcn and R_rep | one row of eight 399.9 ohm units in the order dummy, Rcp, Rcn, R_rep, R_rep, Rcn, Rcp, dummy, with Rcp and Rcn two units in parallel each and R_rep two in series, joined by a met1 bridge of 0.44 ohm |
| M2r's gate divider | nine equal units in one row with a dummy at each end, tapped at 6.5/7.5 of the string (one unit above the tap, six below and a parallel pair at the foot) |
| comparator input pair | A A B B B B A A by finger in one diffusion, with an off dummy at each end |
| sampling capacitors | dummy, A, B, B, A, dummy on one vss bottom plate |
| latch and reset devices | each p-side device mirrored to its n-side image about the input pair's axis |
| reference divider | dummy, R6, R4, R1, R2, R3, R5, dummy, with the tap between R1 and R2 at the row's centre |
| LO bias | dummy, bottom unit 3, top unit, bottom units 1 and 2, dummy |

The load row's groups all share the row's centre. The offsets below are
printed by `python3 layout/mixer_core.py --centroids` from the script's own
coordinates.

| group | places in the row | centroid offset |
|---|---|---|
| dummy | 1, 8 | 0.000 um |
| Rcp | 2, 7 | 0.000 um |
| Rcn | 3, 6 | 0.000 um |
| R_rep | 4, 5 | 0.000 um |

### 3.2 Supply, sense and replica paths

The extraction holds capacitance only, so the resistance of the paths that
set the trimmed drop is counted from the layout scripts' own squares and
cuts with the kit's typical sheet and cut values. `make resistance` prints
the table below. The core's vdd enters by two met4 straps onto both ends of
the load bus, fed from a 20 um met5 strap and a met5 band over the core by
via arrays, and the reference divider's top unit and its C_k meet vdd only
at R_rep's supply head, through a sense line.

| path | current during calibration | resistance |
|---|---|---|
| vdd pin to the load bus at R_rep | 2.5 mA | 0.581 ohm (left feed alone, an upper bound) |
| R_rep's supply stack to the sense tap | 0.25 mA | 0.489 ohm |
| sense line to the divider's top unit | 10 uA | 12.24 ohm |
| rep, R_rep to the comparator | none | 5.27 ohm |
| tap, divider to the comparator | none | 4.65 ohm |
| R_rep's joint | 0.25 mA | 0.442 ohm, 0.055 % of 800 ohm |
| one Rc unit's output stub | 0.5 mA | 0.681 ohm, a side's two stubs 0.170 % of 200 ohm |

The drop from the pin to R_rep's head is 1.57 mV. A sixth of it reaches
the tap, because VREF is held 1.2 V below the pin, and the sense line adds
0.12 mV, so the tap's and R_rep's supply points differ by 0.39 mV during
calibration, against 8 mV for the comparator's whole offset. That moves
the trimmed drop by 0.2 % and the gain by under 0.02 dB (calculated).

The joint adds 0.055 % to R_rep and the stubs 0.170 % to each side's Rc,
so the main drop sits about 0.1 % above the replica's at the same current.
That adds about +0.1 % to replica_tracking (calculated from the joint and
the stubs alone), which the extraction cannot show. The row's simulated
worst case, +1.36 % at ss_cold, would then read about +1.5 % against 2 %.

## 4 Pins

The analog level has the pins below. The controller sits beside it and
drives code4..code0, cal_en and cal_clk.

| pin | direction | value and tolerance |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf | in | 50 ohm port, terminated on chip by four res_high_po units, AC coupled to M1's gate through 2 pF |
| lo_p, lo_n | in | 50 ohm sources, 180 degrees apart, 0 dBm available per port, -3 to 0 dBm (section 4.1); not terminated on chip |
| if_p, if_n | out | DC near VDD - 0.2 V, into 1 pF to ground and 2 kohm per side (4 kohm across) |
| ibias | in | 10 uA within 10 %, sunk from the pin by the chip's bias block while en is high, with no capacitance added on the line (section 4.2) |
| vref | in | 1.2 V below VDD, loaded by 10 uA during calibration only; the tap scales with it, so 1 % of VREF moves the trimmed drop by 2 mV |
| en | in | high: active. Low: mirror, DAC, switches, divider and replica off, code kept |
| code4..code0 | in | DAC code from the controller |
| cal_en | in | replica, divider and comparator on (with en) |
| cal_clk | in | the controller's gated 20 MHz clock, low outside calibration; the comparator fires on its falling edge |
| cmp | out | high when the replica drop exceeds the tap, valid at the next rising edge of cal_clk |

The controller (rtl/calibration_controller.sv) has these pins of its own.

| pin | direction | value and tolerance |
|---|---|---|
| clk | in | 20 MHz, 50 % duty, edges of 0.5 ns; free-running, reaches only the clock gate and the cal_start flop |
| rst_n | in | power-on reset, active low, asynchronous: code 16, cal_done low |
| en | in | as above; its fall aborts a run and keeps the stored code |
| cal_start | in | a rising edge starts a run while en is high and no run is under way; launched from a flop on clk, because it reaches the clock gate without a synchronizer |
| cal_done | out | low from the start of a run to its commit, then high; restored by an abort |

### 4.1 LO drive

The switch gates sit at the lo_bias level (about three quarters of VDD) and
swing with the LO through 1 pF. With en high and 0 dBm per port they peak
at the figures below, against vss and against the tail, from the lo_drive
bench on the schematics of the pair and the LO bias (`signoff sim
signoff/mixer.toml lo_drive --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on
commit 0e1287e). The sign-off runs no row on that bench.

| corner | gate peak to vss | gate peak to tail |
|---|---|---|
| tt | 1.88 V | 0.97 V |
| ss_cold | 1.74 V | 1.02 V |
| ss_hot | 1.75 V | 0.99 V |
| ff_cold | 2.00 V | 0.95 V |
| ff_hot | 2.00 V | 0.92 V |

At the fast corners and 1.98 V the gates reach 2.00 V against the
substrate, the highest voltage that the IP's 1.8 V devices see while en is
high, so a stronger LO than 0 dBm per port is not allowed. With en low the
divider is off at its top and its lower units hold lo_bias and the switch
gates at vss, while the drains of M2 and M3 sit at VDD through Rc. An LO
still driven in power-down then puts VDD plus the gate's LO swing between
gate and drain of M2 and M3, which is more than the supply. No bench of the
project measures that voltage.

The row gain_lo_low holds the calibrated gain with the LO at -3 dBm per
port at ss_hot, the corner with the least gain, which sets the low end of
the tolerance (section 5).
A weaker LO lifts the main tail less, so the main drop falls against the
replica's. M2r's gate tap sits midway between the tail lifts of the two
levels, and the row replica_tracking_lo_low holds the tracking with the LO
at -3 dBm at tt, ff_cold and ff_hot, where it sits lowest.

### 4.2 IBIAS

IBIAS sets the DAC's unit current (IBIAS/2) and is sunk by the chip's bias
block. The calibration absorbs 9 to 11 uA with every mismatch sample off both
rails of the code (doc/crossings.md). The pin sits below VDD by the Vsg of
the DAC's diode units and the drop of their switch copy. Its lowest voltage
in the CI run of section 5 is 0.299 V, at ss_cold (1.62 V, -40 C) with 10 uA
(figure ibias_v of the calibration bench, over every mismatch sample), which
the sink must allow. The pin's voltage at 11 uA is not recorded.

The wake time of section 5 holds for a sink that is switched with en and
adds no capacitance to the line, as in the wake bench. In power-down the pin
sits at VDD, and at enable the sink alone slews it through the DAC's gates
(about 0.9 pF) down to its operating level. Capacitance added on the line
lengthens the wake roughly in proportion to the line's total. With half a
picofarad added at ss_cold and IBIAS at 9 uA, the wake was seen to exceed
the specification's 200 ns. No largest line capacitance is given, because
no bench of the project runs with one added.

## 5 Electrical characteristics

The table gives every row of the sign-off with its limit. The stretch rows
(iip3 and noise_figure) gate nothing, and the noise figure is an estimate
from frozen-state .noise runs, because ngspice has no periodic noise
analysis. The rows after noise_figure, and replica_stress of the drawn
core, are the project's own and hold the cases of the design reviews;
core_gain and analog_gain are the specification's rows on the drawn core
and the drawn analog level alone.

<!-- characteristics: begin -->
<!-- written by doc/characteristics.py from the values of the CI run of commit af75aaa on 2026-12-26 (clean clone, .ci/run with an empty HOME) -->

The figures below are from the CI run of commit af75aaa on 2026-12-26 (clean clone, .ci/run with an empty HOME). Min and max run over the corners and mismatch samples that each row names, typ is the nominal tt part, and where names the case nearest a limit. A sampled row's typ is the mean of its tt samples. Limits are the specification's or the project's own.

| row | limit | min | typ | max | unit | where | source |
|---|---|---|---|---|---|---|---|
| conversion_gain | 3 to 9 | 5.38 | 6.22 | 7.46 | dB | ff_cold | extracted analog level |
| input_p1db | at least -15 | -5.68 | -4.12 | -2.71 | dBm | ss_cold | extracted analog level |
| lo_rf_isolation | at least 30 | 101 | 103 | 104 | dB | ss_hot | extracted analog level |
| active_power | at most 9 | 3.98 | 3.98 | 3.98 | mW | tt | extracted analog level |
| powerdown_current | at most 10 | 1.26 |  | 1.26 | uA | ff_hot | extracted analog level, controller as kit cells |
| wake_time | at most 200 | 98 | 108 | 120 | ns | ss_cold | extracted analog level |
| cal_cycles | at most 40 | 25 | 25 | 25 | cycles | tt sample 1 | extracted analog level, 10 samples a corner |
| cal_drop | 160 to 240 | 194 | 200 | 205 | mV | tt sample 10 | extracted analog level, 10 samples a corner |
| model_agreement | at most 0.5 | 0.0289 | 0.104 | 0.271 | dB | ff_cold | model |
| function_typical | 3 to 9 | 7.24 | 7.24 | 7.24 | dB | tt | extracted analog level |
| logic_bench | at most 0 | 0 | 0 | 0 | failures | tt | RTL and routed netlist |
| logic_reset | at most 0 | 0 | 0 | 0 | outputs | tt | RTL and routed netlist |
| route_violations | at most 0 | 0 | 0 | 0 | violations | tt | routed netlist |
| setup_slack | at least 0 | 7.83 | 7.83 | 7.83 | ns | tt | routed netlist |
| hold_slack | at least 0 | 0.249 | 0.249 | 0.249 | ns | tt | routed netlist |
| iip3 | at least -6 | 2.21 | 2.21 | 2.21 | dBm | tt | stretch, extracted analog level |
| noise_figure | at most 14 | 15 | 17.1 | 18.8 | dB | ff_hot | stretch, estimate, schematics of the analog level |
| kept_code_gain | 3 to 9 | 5.38 |  | 7.46 | dB | ff_cold | extracted analog level |
| gain_mismatch | 3 to 9 | 4.94 |  | 7.56 | dB | ff_cold sample 5 | extracted analog level, 10 samples a corner |
| dac_headroom | 1 to 30 | 5 | 9.6 | 15 | code | ss_hot sample 6 | extracted analog level, 10 samples a corner |
| gain_lo_low | 3 to 9 | 5.2 |  | 5.2 | dB | ss_hot | extracted analog level |
| replica_tracking | -2 to 2 | 0.0335 | 0.608 | 1.36 | % | ss_cold | extracted analog level |
| replica_tracking_lo_low | -2 to 2 | -1.47 | -1.13 | -1.13 | % | ff_cold | extracted analog level |
| model_gain | 3 to 9 | 5.41 | 6.11 | 7.19 | dB | ff_cold | model |
| isolation_imbalanced | at least 30 | 63.2 | 63.5 | 64.1 | dB | ss_hot | extracted analog level |
| isolation_floor | at least 50 | 301 | 315 | 315 | dB | ss_hot | extracted analog level |
| comparator_trip | -3 to 3 | -0.128 | -0.128 | 0.485 | mV | ss_cold | extracted analog level |
| comparator_offset | at most 8 | -6.95 |  | 6.7 | mV | tt, 3sigma of 10 samples | extracted analog level, 10 samples at tt, 3sigma |
| comparator_mean_offset | -2 to 2 | -0.123 |  | -0.123 | mV | tt, mean of 10 samples | extracted analog level, 10 samples at tt, mean |

The drawn core alone, from its own configuration in the same run:

| row | limit | min | typ | max | unit | where | source |
|---|---|---|---|---|---|---|---|
| core_gain | 3 to 9 | 6.13 | 7.22 | 8.54 | dB | ss_cold | extracted core alone |
| replica_stress | -2 to 2 | -0.624 | -0.467 | -0.39 | % | ss_cold | drawn fingers with the kit's stress model |

The drawn analog level, from its own configuration in the same run:

| row | limit | min | typ | max | unit | where | source |
|---|---|---|---|---|---|---|---|
| analog_gain | 3 to 9 | 5.38 | 6.22 | 7.46 | dB | ff_cold | extracted analog level |
<!-- characteristics: end -->

## 6 Typical curves

The curves below come from the recorded make targets, whose pages name the
runs (doc/gain-code.md, doc/twotone.md, doc/curves.md), not from CI. They
are drawn by curves/plots.py on the extracted analog level, and each curve's
figure is checked against the one its bench printed.

Gain against code at the five corners, with the code that each corner
calibrates to (`make gain-code`):

![gain against code](gain-code.png)

Gain against RF power at tt, relative to the small-signal gain (`make
curves`):

![gain against RF power](gain-rf.png)

Two-tone sweep at tt, fundamental and third-order products against input
power per tone with the fitted intercept (`make twotone`):

![two-tone sweep](twotone.png)

Wake from power-down at tt, the 100 MHz amplitude against time from enable
(`make curves`):

![wake transient](wake.png)

One calibration at tt: the replica drop and the tap, the code, and the
comparator's decisions (`make curves`):

![calibration trace](calibration.png)

Gain against IF at tt, the RF port's return loss at tt, ss_cold and
ff_hot, and the LO feedthrough at the IF pins (`make curves`, port sweep on
the extracted level at the stored code, commit af75aaa, doc/curves.md
section 3):

![gain against IF and RF return loss](port.png)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at IF 50, 100, 150, 200 MHz | 6.41, 6.21, 5.91, 5.52 dB | 7.53, 7.27, 6.87, 6.37 dB | 5.67, 5.53, 5.30, 5.01 dB |
| IF where the fitted single pole is 1 dB below its low-IF gain G0 | 206 MHz | 177 MHz | 243 MHz |
| RF return loss, 1.85 to 1.95 GHz, worst | 20.55 dB at 1.95 GHz | 19.21 dB at 1.95 GHz | 19.09 dB at 1.95 GHz |
| LO feedthrough at 1.8 GHz, differential | 114.0 mV peak | 101.0 mV peak | 131.6 mV peak |
| LO feedthrough at 1.8 GHz, common mode | 0.002 mV peak | 0.002 mV peak | 0.003 mV peak |

The -1 dB IF lies beyond the highest IF measured (200 MHz) at tt and ff_hot,
so it rests on the fit there. The differential LO feedthrough is a property
of the single-balanced topology: the pair commutates the DC tail current, so
each IF pin carries the LO's fundamental, which the 1 pF IF capacitors only
partly filter; only a double-balanced core would cancel it. A following IF
stage filters it (1.8 GHz against an IF of 100 MHz). The common mode
cancels to within microvolts because the two sides are matched.

The drawn core and the drawn analog level (`make layout-png`):

![layout of the core](layout.png)

![layout of the analog level](layout-level.png)

## 7 Calibration

### 7.1 Sequence

A run starts on the rising edge of clk that first sees cal_start high after
it was low, with en high and no run under way. The controller then opens its
clock gate, raises cal_en (which turns on the replica leg, the reference
divider and the comparator) and applies code 16. The edges of clk that
follow are counted from that start edge as below.

| edge after start | action |
|---|---|
| 0 | cal_en high, trial code 16, cal_done low |
| 7 | bit 4 decided on the comparator's fire half a period before, bit 3 set |
| 11, 15, 19 | bits 3, 2 and 1 decided, the next bit set |
| 23 | bit 0 decided |
| 24 | code stored, cal_en low, cal_done high, clock gate closed |

A run therefore takes 25 cycles (1.25 us at 20 MHz). The replica and the
divider have seven cycles to settle before the first decision and four
cycles before each later one, against a replica node time constant of 1.2
to 2.1 ns (tau_rep of the model bench). A comparator decision high (the
replica drop above the tap) clears the bit under trial. en falling during a
run aborts it, keeps the stored code and restores cal_done. rst_n returns
the code to 16 with cal_done low.

### 7.2 Trim resolution and centring

The DAC gives (12 + code) units of IBIAS/2, so one LSB is 1/(12 + code) of
the current, 3.6 to 6.7 % at the codes in use. The SAR keeps the largest
code whose drop is below the tap, so the trimmed drop would sit between 0
and 1 LSB below the tap. The tap is therefore lifted by half an LSB at code
11 (about 4.3 mV, from a 2.8 % longer top unit of the divider, with
tap_schematic about 204.3 mV in the model bench), which centres the trimmed
drop on 200 mV. The remaining error is within half an LSB either way plus
the comparator's offset, whose mean and three-sigma spread have rows of
their own. Over the CI run's mismatch samples the trimmed drop lies within
194 to 205 mV (cal_drop in section 5).

### 7.3 Clock

The fifth harmonic of the 20 MHz clock falls on the 100 MHz IF. The
free-running clk therefore reaches only the controller's clock gate and its
cal_start flop (the flow puts no clock buffer on it, and flow/run.sh fails
if it drives anything else), and the comparator runs on cal_clk, which is
low outside calibration. No analog block sees a toggling clock while the
mixer receives. The clk line must still be routed away from if_p and if_n
on the chip, because 1 fF from clk to if_p gives a tone of about 25 uV at
100 MHz (design review, finding 20).

## 8 Real-number model

model/mixer_model.sv models the mixer by its equations. The tail current is
I_S + gm v_gate, with I_S the DAC's current times M1's mirror gain. The
pair steers it by the sign of the LO, scaled by the commutation factor k,
into a differential node of Rc || rDS || R_load and C = C_if + C_load, and
a common mode of Rc and C:

    C dv_d/dt = -k sign(LO) (I_S + gm v_gate) - v_d (1/Rc + 1/rDS + 1/R_load)
    C dv_c/dt = (VDD - v_c)/Rc - (I_S + gm v_gate)/2

so that G = (2/pi) k gm |Rc || rDS || R_load || 1/sC|. The replica drop is
R_drop times the DAC's current, i_unit (n_base + code), and settles with
tau_rep while en and cal_en are high. The model is stepped at 1 ps in the
gain run and at 100 ps in the controller bench.

Every parameter is an input. The model bench (bench/model.py) takes them at
each corner, at the code that the transistors calibrate to in the same run,
as the table shows.

| parameter | source |
|---|---|
| gm, rDS | M1 on the blocks' schematics, at the tail's average voltage with the LO running (model_tail.sp, model_m1.sp) |
| k | a 30 ns transient of the pair's schematic with an ideal tail current and the capacitance that M1 adds there (model_pair.sp) |
| mirror gain | the tail's average current over the DAC's current, same runs |
| Rc, C_if | the extracted analog level at its IF ports with en low (model_port.sp) |
| R_load, C_load | the benches' IF load, 2 kohm and 1 pF per side |
| i_unit, n_base | the DAC's current at codes 0 and 31 on the schematics (model_replica.sp) |
| R_drop, tau_rep | the replica drop over the DAC's current at the stored code, and the replica node's RC (model_replica.sp) |

The bench then runs the model in Icarus and the extracted transistors'
gain transient at the same code, and prints the model's gain_db and
gain_error_db, the magnitude of the model's gain less the transistors'.
model_agreement holds the error to 0.5 dB at every corner, and model_gain holds the model's gain to 3
to 9 dB. Rc of the model is the extracted level's, so a fault in the load
resistors moves the model's gain. The CI run of section 5 gave the
parameters and gains below.

| corner | code | gm | rDS | k | Rc | C_if | model | transistors | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 19.50 mS | 2.67 kohm | 0.983 | 199.7 ohm | 1.17 pF | 6.11 dB | 6.22 dB | 0.10 dB |
| ss_cold | 9 | 20.59 mS | 2.31 kohm | 0.981 | 221.2 ohm | 1.30 pF | 7.16 dB | 7.27 dB | 0.11 dB |
| ss_hot | 8 | 16.26 mS | 2.73 kohm | 0.971 | 231.2 ohm | 1.30 pF | 5.41 dB | 5.38 dB | 0.03 dB |
| ff_cold | 14 | 25.36 mS | 2.26 kohm | 0.991 | 168.7 ohm | 1.05 pF | 7.19 dB | 7.46 dB | 0.27 dB |
| ff_hot | 12 | 19.80 mS | 2.83 kohm | 0.984 | 176.3 ohm | 1.05 pF | 5.41 dB | 5.53 dB | 0.12 dB |

The model leaves out compression, noise, LO feedthrough and the change of
gm with code, and puts M1's rDS across the load as the reference's equation
does, where in the circuit the pair partly shields the load from it.

## 9 Controller

The controller is placed and routed by flow/run.sh through the stock ORFS
flow on sky130hd, repaired at a slow corner (ss, -40 C, 1.60 V) and a fast
one (ff, -40 C, 1.95 V), the kit's nearest Liberty to the supply's ends, with
a 5 % derate. The flow bench times the routed result again at both corners
on parasitics extracted with the kit's max and min rules (rows
route_violations, setup_slack and hold_slack in section 5). The routed
netlist is what the calibration benches co-simulate in ngspice's d_cosim and
what the powerdown bench holds as the kit's transistor cells. In the CI run
of section 5 it holds 109 cells on a die of 61.7 by 61.7 um: 18 flops, the
clock gate, 20 hold-repair delay cells and the logic and port buffers, with
tap and fill cells beside them that hold no devices. clk gets no clock
buffer and drives only the clock gate and the cal_start flop.

The logic bench (bench/logic_tb.sv) runs the controller around the model's
replica and a comparator with a stated offset, once on the RTL and once on
the routed netlist. It calibrates at the parameter sets of
tests/cases/logic/parameter_sets.txt (the model bench's values at the five
corners, the comparator's three-sigma offset either way, and two sets that
drive the code to each rail), repeats a run, reruns with IBIAS 10 % high,
aborts a run with en, checks that starts are ignored while en is low or a
run is under way, and resets in the middle of a run. It counts the outputs
still unknown after reset.

## 10 Stability and start-up

The mixer holds no feedback amplifier and no self-biased block. Its bias
comes from the IBIAS pin through the DAC and the mirror, the switch gates
from a resistor divider, and the comparator is a clocked latch started from
a defined state at each fire. No stability or start-up row therefore
applies.

## 11 What the runs leave out

- The powerdown bench holds the controller as the kit's transistor cells,
  which carry no junction areas, so their drain junction leakage is not in
  the power-down current, and the routed wires' capacitance is not in the
  SPICE netlist either.
- Magic extracts capacitance only, so the level's wire resistance and
  inductance are not simulated. The resistance of the supply, sense, rep
  and tap paths and of R_rep's joint is counted from the layout scripts
  (section 3.2), not extracted. The noise figure is an estimate from
  frozen-state .noise runs on the analog level's schematics, because
  ngspice has no periodic noise analysis.
- The model's gm, rDS and commutation factor come from the blocks'
  schematics (section 8), and lo_drive runs on the schematics of the pair
  and the LO bias; every row's bench runs on the extracted level.
- The extraction carries no diffusion-edge (LOD) stress. M1, M1r and M_ref
  are drawn for matched stress instead, and the row replica_stress holds
  the stress's shift of the M1 to M1r ratio from each finger's drawn SA and
  SB, on single fingers outside the core's netlist.
- Mismatch is sampled with ten fixed seeds per corner. The crossings of the
  process, resistor, temperature, supply and IBIAS ranges run outside CI
  (doc/crossings.md).
- ESD, the package, substrate coupling, supply bounce and LO phase noise are
  not modelled.
