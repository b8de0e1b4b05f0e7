# umamixcal

umamixcal is a self-calibrating single-balanced downconversion mixer for the
1.9 GHz burst receiver of a low-power SKY130 radio. RF at 1.9 GHz is mixed
with an LO at 1.8 GHz to an IF of 100 MHz. A common-source transconductor M1,
biased as the output device of a 52:3 mirror, feeds an nfet switching pair
whose drains are loaded by res_high_po resistors Rc and MIM filters.

The gain follows G = (2/pi) gm (Rc || rDS || 1/sC). Calibration holds the
per-side load drop I Rc at 200 mV instead of holding the current, so the
spread of the resistor drops out and only gm/Id of M1 and the switching loss
remain. A one-eighth replica leg of M1 and one switch carries its current
through 4 Rc, a StrongARM latch compares the replica node with a tap one
sixth of a 1.2 V reference below VDD, and a SAR controller trims the 5-bit
current DAC in 25 cycles of the 20 MHz clock. The code is kept in flops
behind a clock gate, so the mixer wakes from power-down without a new
calibration and draws under 1 uA while it sleeps.

```
 vdd ----+-----------+---------------+------------------+
         |           |               |                  |
         Rc          Rc            4 Rc               1 unit
         |           |               |                  +---- tap
 if_p ---+           +--- if_n       +---- rep        5 units
         |           |               |                  |
 lo_p -||- M2       M3 -||- lo_n    M2r -- lo_bias     vref
          \         /                |
            tail                    M1r -- mirror      rep, tap --> StrongARM --> cmp
             |                                                          |
 rf --+-||-- M1 -- R_b -- mirror <-- bias_dac <-- code4..0 <-- controller
      |
    50 ohm
```

## 1 Results

The figures below come from the CI runs of 2026-12-25 on clean clones
(`bash .ci/run`, which ends with `signoff run -j 8 signoff/mixer.toml`; its
build/signoff/mixer/report.json and spec/table.md, the same in every run). Every
figure is a transistor-level schematic simulation with junction areas and
estimated wire loads. No layout has been drawn, so nothing is extracted yet.
The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C,
high R and C) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and C).

The rows of the specification are given first.

| row | limit | least | greatest | worst at | source |
|---|---|---|---|---|---|
| conversion_gain (calibrated) | 3 to 9 dB | 5.23 dB | 7.29 dB | ss_cold | schematic, every corner |
| function_typical (code 16 on pins) | 3 to 9 dB | 5.97 dB | 5.97 dB | tt | schematic |
| input_p1db | at least -15 dBm | -5.44 dBm | -2.39 dBm | ss_cold | schematic, every corner |
| lo_rf_isolation | at least 30 dB | 125.5 dB | 144.7 dB | ss_hot | schematic, every corner |
| active_power | at most 9 mW | 3.85 mW | 3.85 mW | tt | schematic |
| powerdown_current | at most 10 uA | 0.93 uA | 0.93 uA | ff_hot | schematic, controller as kit cells |
| wake_time | at most 200 ns | 50 ns | 70 ns | ss_cold | schematic, every corner |
| cal_cycles | at most 40 | 25 | 25 | every sample | schematic with the co-simulated controller, 10 mismatch samples a corner |
| cal_drop | 160 to 240 mV | 190.9 mV | 200.8 mV | ff_cold | schematic with the co-simulated controller, 10 mismatch samples a corner |
| iip3 (stretch) | at least -6 dBm | 3.32 dBm | 3.32 dBm | tt | schematic |
| noise_figure (stretch, estimate) | at most 14 dB | 15.1 dB | 19.0 dB | ff_hot | estimate from frozen-state .noise, every corner |

The project adds rows of its own for the cases of the second review and for
the comparator.

| row | limit | least | greatest | worst at | source |
|---|---|---|---|---|---|
| kept_code_gain | 3 to 9 dB | 5.26 dB | 7.24 dB | ff_cold | schematic, calibrated at one end of temperature and supply and measured at the other |
| gain_mismatch | 3 to 9 dB | 5.12 dB | 7.43 dB | ff_cold | schematic, 10 mismatch samples at ss_hot and ff_cold |
| comparator_trip | -3 to 3 mV | 0 mV | 0 mV | tt | schematic, resolution 0.25 mV |
| comparator_offset | at most 8 mV at 3 sigma | 4.58 mV | 4.58 mV | tt | schematic, 10 mismatch samples |

The LO-to-RF isolation of the schematic is that of a perfectly symmetric
pair, so it says little until the extracted core is simulated. The noise
figure is an estimate, because ngspice has no periodic noise analysis. It
averages sixteen frozen states of the LO period and weights the generators
ahead of the switches as they act at RF. The kept code holds the gain window
over the whole temperature and supply range, so no recalibration is needed
for drift alone.

The rows model_agreement, logic_bench, logic_reset, route_violations,
setup_slack and hold_slack have no bench yet, because the real-number model
and the routed controller are later work. They and every unbuilt part stand
in signoff/pending, which CI prints.

## 2 Use

Two commands build and check everything on a clean clone:

```
make sim     # builds the controller, calibrates once at tt and prints the code and gain
make test    # the project's own tests, then signoff run on every configuration
```

`make` alone builds the co-simulated controller (Icarus), its synthesized
netlist (Yosys on sky130_fd_sc_hd) and that netlist as SPICE of the kit's
cells. One bench at one corner is run with
`signoff sim signoff/mixer.toml BENCH --corner tt`.

The project needs these tools on the machine: ngspice 45 with d_cosim and
Icarus support, Icarus Verilog 13, Yosys, Python 3 with numpy and pytest, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

### 2.1 Pins

The analog level circuit/mixer.sp has the pins below. The controller sits
beside it in the benches, co-simulated or as kit cells, and drives code,
cal_en and cal_clk.

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf | in | 50 ohm port, terminated on chip, AC coupled to M1 |
| lo_p, lo_n | in | 50 ohm sources of 0 dBm each, 180 degrees apart, not terminated |
| if_p, if_n | out | DC near VDD - 0.2 V, into 1 pF to ground and 2 kohm per side |
| ibias | in | 10 uA within 10 %, sunk by the chip's bias block while en is high; the pin sits 0.29 V above vss at the lowest (ss_cold, 11 uA), which the sink must allow |
| vref | in | 1.2 V below VDD, read only during calibration |
| en | in | high: active. Low: mirror, DAC, switches, dividers and replica off |
| code4..code0 | in | DAC code from the controller |
| cal_en | in | replica, divider and comparator on (with en) |
| cal_clk | in | the controller's gated 20 MHz clock, low outside calibration; the comparator fires on its falling edge |
| cmp | out | high when the replica drop exceeds the tap, valid at the next rising edge |

Calibration absorbs an IBIAS anywhere in 9 to 11 uA with every mismatch
sample off both rails of the code, as the crossing runs show (doc/crossings.md).

The controller (rtl/calibration_controller.sv) adds clk, rst_n, cal_start
and cal_done. The free-running clk reaches only the controller's clock gate
and its cal_start flop, because its fifth harmonic falls on the 100 MHz IF.
cal_start acts on its rising edge and must be launched from a flop on clk,
because it reaches the clock gate without a synchronizer. An abort needs en
low for at least one clock period. cal_done falls when a run starts, rises
at commit and returns to its old value when a run is aborted.

## 3 Run time

Three CI runs of 2026-12-25 on clean clones, with an empty HOME, took 610 s,
703 s and 632 s on this 8-core machine, 598 s, 688 s and 619 s of it in the
spec check. All three gave the figures of section 1, the last one on the
final netlists. The longest single bench runs were the wake transient (165
to 195 s with its calibration), the compression staircase (140 to 157 s) and
the powerdown run with the controller as kit cells (145 s). These are
wall-clock times of runs that shared the machine, read from the run folders.

## 4 Layout of the repository

| folder | contents |
|---|---|
| circuit | one hand-written subcircuit a leaf block, mixer_core.sp and mixer.sp |
| layout | mixer_core.py, the klayout.db script that draws the core |
| bench | ngspice decks and the two bench scripts (calibrated.py, noise_estimate.py) |
| analysis | tone, compression, intercept, noise and settling measurements |
| rtl, synth | the calibration controller, its co-simulation wrapper and synthesis |
| signoff | the locked limits, the two configurations and the pending list |
| crossings | the crossing corners, run by `make crossings` outside CI |
| doc | the design review table, the crossing runs, the layout plot and the design-failure notes |
| tests | the project's own tests, their cases and the planted faults |
