# umamixcal

umamixcal is a self-calibrating single-balanced downconversion mixer for the
1.9 GHz burst receiver of a low-power SKY130 radio. RF at 1.9 GHz is mixed
with an LO at 1.8 GHz to an IF of 100 MHz. A common-source transconductor M1,
biased as the output device of a 56:3 mirror, feeds an nfet switching pair
whose drains are loaded by res_high_po resistors Rc and MIM filters.

The gain follows G = (2/pi) gm (Rc || rDS || 1/sC). Calibration holds the
per-side load drop I Rc at 200 mV instead of holding the current, so the
spread of the resistor drops out and only gm/Id of M1 and the switching loss
remain. A one-eighth replica leg of M1 and one switch carries its current
through 4 Rc, a StrongARM latch compares the replica node with a tap of a
1.2 V reference, and a SAR controller trims the 5-bit current DAC in 25
cycles of the 20 MHz clock. The code is kept in flops behind a clock gate,
so the mixer wakes from power-down without a new calibration.

The datasheet (doc/datasheet.md) gives the pins, every figure with its
minimum, typical and maximum over the corners, the curves, the calibration
sequence, the model and what the runs leave out.

## 1 Block diagram

The diagram shows the analog level (circuit/mixer.sp, drawn by
layout/mixer.py) and the controller beside it. The drawn core holds the bias
DAC, the transconductor, the switching pair, the IF loads and the replica leg
with its switch-gate divider. The reference divider's top is taken from
R_rep's supply head by a sense line that carries only the divider's current.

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

## 2 Results

The figures come from one CI run of 2026-12-26 on a clean clone of commit
af75aaa (`bash .ci/run` with an empty HOME, which ends with `signoff run -j
8` on signoff/mixer.toml, signoff/mixer_analog.toml and
signoff/mixer_core.toml). All three configurations ended SIGNOFF PASS, and
every one of the five planted faults was caught. The run took 24 min 45 s
on this 8-core machine and 162 CPU-minutes (9,521 s user and 213 s system,
section 4). A second clean-clone run on commit eec9400, which adds the
records of section 3, these documents and a test of the resistance reading
(306 tests against 299), gave the same values.csv files in all three
configurations and ended SIGNOFF PASS on each, in 26 min 25 s and 175
CPU-minutes. Every row of signoff/mixer.toml ran on the analog level
extracted from its layout (each run's cells.spice holds "mixer, extracted
by Magic"), apart from the noise estimate, which runs on the level's
schematics, and the controller's rows. The sign-off's values.csv labels the
powerdown row's netlist "schematic", although its run's cells.spice holds
the extraction too. Its deck also includes the routed controller as kit
cells, and the source of the label was not traced further. Section 5 of the
datasheet gives every row with its minimum, typical and maximum, written by
doc/characteristics.py from the values.csv files of this run. The main rows
are given below.

| row | limit | least | greatest | worst at | source |
|---|---|---|---|---|---|
| conversion_gain (calibrated) | 3 to 9 dB | 5.38 dB | 7.46 dB | ss_hot, ff_cold | extracted analog level, every corner |
| analog_gain (signoff/mixer_analog.toml) | 3 to 9 dB | 5.38 dB | 7.46 dB | ss_hot, ff_cold | extracted analog level, every corner |
| replica_tracking, LO at 0 dBm | -2 to 2 % | +0.03 % | +1.36 % | ss_cold | extracted analog level, every corner |
| replica_tracking_lo_low, LO at -3 dBm | -2 to 2 % | -1.47 % | -1.13 % | ff_cold | extracted analog level, tt, ff_cold and ff_hot |
| comparator_offset, comparator_mean_offset | at most 8 mV (3 sigma), -2 to 2 mV (mean) | 6.70 mV | -0.12 mV | tt | drawn comparator through the level's pins, 10 samples |
| model_agreement | at most 0.5 dB | 0.03 dB | 0.27 dB | ff_cold | model against the extracted level, every corner |
| cal_drop | 160 to 240 mV | 194 mV | 205 mV | tt | extracted level with the co-simulated routed controller, 10 samples a corner |
| dac_headroom | codes 1 to 30 | 5 | 15 | ss_hot | the same calibrations |
| wake_time | at most 200 ns | 98 ns | 120 ns | ss_cold | extracted level, every corner |
| input_p1db | at least -15 dBm | -5.68 dBm | -2.71 dBm | ss_cold | extracted level, every corner |
| lo_rf_isolation | at least 30 dB | 101.1 dB | 104.4 dB | ss_hot | extracted level, every corner |
| powerdown_current | at most 10 uA | 1.26 uA | 1.26 uA | ff_hot | extracted level, routed controller as kit cells |
| logic_bench, logic_reset | 0 | 0 | 0 | | RTL and routed netlist in Icarus |
| setup_slack, hold_slack | at least 0 ns | 7.83 ns, 0.25 ns | | slow, fast | routed netlist, OpenROAD |
| iip3 (stretch) | at least -6 dBm | +2.21 dBm | | tt | extracted level, calibrated first (code 10) |
| replica_stress (signoff/mixer_core.toml) | -2 to 2 % | -0.62 % | -0.39 % | ss_cold | each drawn finger of M1, M1r and M_ref with its SA and SB, every corner |

replica_tracking holds the main path's per-side drop (VDD less the mean of
if_p and if_n over the gain window, LO and RF running, stored code) within
2 % of the replica's drop from the same calibration. The datasheet allows
the LO from -3 to 0 dBm a port, so replica_tracking_lo_low holds the same
figure with the LO at -3 dBm. M2r's gate is raised during calibration by a
divider in the core, so that the replica tail sits where the LO holds the
main tail. The divider's tap was moved from 9/10 of VDD, which copied the
tail lift of a 0 dBm LO and left the -3 dBm case at -2.13 to -2.55 %, to
6.5/7.5 of its string (about 0.86 VDD), midway between the two levels. The
causes and the recorded attempts are in doc/notes/replica-tracking.md.

The comparator's tap and the replica now share one supply point. The
reference divider's top meets vdd at R_rep's supply head alone, the core is
fed by wide straps with via arrays, and R_rep's two units stand side by side
with a joint of 0.44 ohm. The extraction holds capacitance only, so these
paths are counted from the layout scripts (`make resistance`, section 3.2
of the datasheet): the tap's and R_rep's supply points differ by 0.39 mV
during calibration, against about 9.5 mV before (doc/notes/reference-sensing.md).

The planted faults are patches that the sign-off applies to a copy. Their
first lines say that each is a deliberate test bug.

| fault | patch | caught by |
|---|---|---|
| swapped_comparator | the comparator's inputs swapped in circuit/mixer.sp and in layout/mixer.py alike, so LVS matches; the level is drawn again | conversion_gain |
| inverted_bit_decision | the SAR's bit decision inverted in the controller's RTL | logic_bench |
| if_load_rc_halved | the four load units at the former 200 ohm width, in if_load.sp and the core's layout script alike, so LVS matches; both GDS files drawn again | model_gain |
| layout_load_unit | the met1 bridge of R_rep's joint stretched onto the Rcn unit beside it in the core's layout script | lvs (signoff/mixer_core.toml) |
| layout_comparator_inputs | rep and tap crossed at the comparator's inputs in layout/mixer.py alone | lvs (signoff/mixer_analog.toml) |

The pending list (signoff/pending, printed by CI) holds one item, the
missed stretch row noise_figure (an estimate of 15.0 to 18.8 dB against
14 dB on the level's schematics).

The real-number model (model/mixer_model.sv) takes gm, rDS and the pair's
commutation factor from the blocks' schematics and Rc and C from the
extracted level, at each corner and at the code that the transistors
calibrate to in the same run (bench/model.py). The controller's bench
(bench/logic_tb.sv) closes the loop through the model's replica and a
comparator with a stated offset, on the RTL and on the routed netlist.

### 2.1 Drawn core

The core (mixer_core: bias DAC, transconductor, switching pair, IF loads and
replica leg) is drawn by layout/mixer_core.py with klayout.db and measures
137.3 by 145.1 um with its met4 supply rings. Its matched groups are placed
as follows.

| group | arrangement |
|---|---|
| M1, M1r and M_ref | one continuous diffusion of 2.08/0.25 fingers, in the order 4 vss dummies, 28 of M1, an off dummy, 2 of M_ref, M1r's 7 with its middle finger on the row's centre, an off dummy, 1 of M_ref, an off dummy, 28 of M1 and 4 vss dummies |
| M2, M3 | two-finger units in ABBA order on each side of M2r's 10 fingers, over M1r, in one diffusion closed by off dummies on the tail |
| Rcp, Rcn and R_rep | one row of eight equal units (w 2.85, l 2.25, 399.9 ohm) in the order dummy, Rcp, Rcn, R_rep, R_rep, Rcn, Rcp, dummy, with Rcp and Rcn two units in parallel each and R_rep two in series, joined by a met1 bridge across the 4.4 um gap between their bottom heads |
| M2r's gate divider | nine equal 6 kohm res_high_po units in one row with a dummy at each end, one above the tap, six below it and a parallel pair at the foot |
| DAC | four rows of 12 pfet units with the code switches below them, every unit's point mirror in its own group |

The load row's centroid offsets below are printed by `python3
layout/mixer_core.py --centroids` from the script's own coordinates, along
the row from its centre.

| group | places in the row | centroid offset |
|---|---|---|
| dummy | 1, 8 | 0.000 um |
| Rcp | 2, 7 | 0.000 um |
| Rcn | 3, 6 | 0.000 um |
| R_rep | 4, 5 | 0.000 um |

The core's vdd enters by two met4 straps from the ring's top corners onto
both ends of the load bus, each landing on a via3 array of 899 cuts. A sense
line leaves R_rep's supply column by eight via1 cuts, runs on met2 between
the supply heads and the bus, and reaches the core's top edge on met4 and
met3, where the level joins it to the reference divider. It meets the vdd
network at R_rep's column alone. `make resistance` (layout/mixer.py
--resistance) counts the squares and cuts of these paths from the scripts'
coordinates. The reading is in section 3.2 of the datasheet and the cause
and fix in doc/notes/reference-sensing.md.

Every finger of the matched devices is contacted at both ends and the gate
rails are joined in metal at both ends of each row. The LO nets run on the
two outer sides, mirrored, with vss taps and met1 between them and the RF
input at the bottom. The extracted capacitance from the LO nets and the
switch gates to M1's gate and to rf is given below, read from
build/extracted/mixer_core.spice (`signoff extract signoff/mixer_core.toml`)
on the committed layout. The budget is 20 fF each.

| from | to gate | to rf |
|---|---|---|
| lo_p | none extracted | none extracted |
| lo_n | none extracted | none extracted |
| switch gate gate_p | 0.030 fF | none extracted |
| switch gate gate_n | 0.028 fF | none extracted |

The largest capacitances on M1's gate are C_c's own fringe to rf (85 fF), vss
(35 fF) and the mirror node (12 fF). The sign-off extraction carries no
diffusion-edge stress, so the stress match of M1, M1r and M_ref rests on the
layout (doc/notes/diffusion-stress.md). A picture of the core is in
doc/layout.png.

### 2.2 Drawn analog level

layout/mixer.py draws the analog level (circuit/mixer.sp) around the core's
cell, which it places from layout/mixer_core.py without copying its
drawing: the StrongARM comparator and the reference divider above the core,
the LO bias below it and the RF termination at its right edge beside the rf
pin. Every pin of circuit/mixer.sp is on the cell's edge, and gate, rep and
tap are labelled so that the flat extraction keeps their names. The level
measures 160.0 by 302.0 um (48320 um2, the sign-off's figure
mixer.area_um2) and passes DRC and LVS (signoff/mixer_analog.toml). A
picture is in doc/layout-level.png.

The vdd pin (14 um on met4 at the top edge) feeds a met5 strap 20 um wide
that runs down over the divider's resistor row, and a met5 band crosses the
top of the core. Both land on the core's straps by via4 arrays of 143, 144
and 252 cuts. The divider's top unit and its C_k are off the divider's vdd
strap and meet the core's sense line on C_k's met3 riser.

| group | arrangement |
|---|---|
| comparator input pair | one diffusion of 4/1 fingers in two-finger units A B B A (A A B B B B A A by finger), with an off dummy at each end, centred on the comparator's axis |
| sampling capacitors | one row of half units on one vss bottom plate, in the order dummy, A, B, B, A, dummy |
| latch and reset devices | each p-side device with its n-side image mirrored about the input pair's axis |
| reference divider | one row in the order dummy, R6, R4, R1, R2, R3, R5, dummy, with the tap between R1 and R2 at the row's centre and R4 and R3, then R6 and R5, placed symmetrically about it. R1 keeps its half-LSB lengthening (l 88.0 against 85.6 um) |
| LO bias | one row in the order dummy, bottom unit 3, top unit, bottom units 1 and 2, dummy, which puts the top unit as near the centroid of the three below it as four places allow |
| rep and tap | a matched pair of lines from the core and the divider to the comparator's inputs, with vss shields beside them, away from lo_p, lo_n and the switch gates |

The extracted capacitance from the LO nets and the switch gates to rep,
tap, the comparator's held nodes and M1's gate is given below, read from
build/extracted/mixer.spice (`signoff extract signoff/mixer_analog.toml
mixer`) on the committed layout. The budget is 20 fF each.

| from | to rep | to tap | to held_p, held_n | to gate |
|---|---|---|---|---|
| lo_p | none extracted | none extracted | none extracted | none extracted |
| lo_n | none extracted | none extracted | none extracted | none extracted |
| switch gate gate_p | 0.39 fF | none extracted | none extracted | 0.030 fF |
| switch gate gate_n | 0.41 fF | none extracted | none extracted | 0.028 fF |

The switch gates reach rep through the replica's drain stripes in the
core, where the replica switch stands between M2 and M3. The largest
capacitances on rep and tap are to vdd (130 and 90 fF, the supply ends of
R_rep and the divider, with the met5 band over the replica's C_k) and vss
(27 and 26 fF, the shields). rep and tap share 0.35 fF. These figures were
read from `signoff extract` on commit af75aaa.

## 3 Use

Two commands build and check everything on a clean clone:

```
make sim     # builds the controller, the model and the core, calibrates once at tt, prints the code and gain
make test    # the project's own tests, then signoff run on every configuration
```

`make` alone routes the controller (`make flow`, flow/run.sh through the
ORFS flow into build/flow), compiles its routed netlist for co-simulation
(Icarus), writes that netlist as SPICE of the kit's cells, compiles the
model's gain run and builds the GDS of the core and of the analog level
(build/layout/mixer_core.gds, build/layout/mixer.gds). `make layout-png`
draws doc/layout.png and doc/layout-level.png from them. One bench at one
corner is run with `signoff sim signoff/mixer.toml BENCH --corner tt`, on
the extracted analog level, or on its schematics with `--schematic`.

The sweeps too long for CI are make targets that rewrite their records in
doc/, misses included. Each takes `CURVES_JOBS` cores (default 2). On the
clean clone of commit af75aaa of section 2 with `CURVES_JOBS=8` and an empty
HOME, run one after another after its CI run, `make twotone` took 228 s,
`make curves` 544 s, `make gain-code` 416 s and `make crossings` 293 s. The
two-tone sweep now calibrates at each point before its tones, and its page
gives the stored code (10 at tt). Each record after the first names that
commit "with uncommitted changes": the changes were the records that the
targets before it had rewritten in doc/. Every crossing passed, with codes
2 to 20 and trimmed drops of 191.5 to 205.5 mV over the mismatch samples
(doc/crossings.md). The lowest code, 2, is at ff with high R and C, 85 C
and IBIAS 11 uA, one step off the rail.

`make resistance` prints the squares, cuts and resistance of the supply,
sense, rep and tap paths and of R_rep's joint, counted from the layout
scripts (section 3.2 of the datasheet).

| target | record | what it runs |
|---|---|---|
| `make twotone` | doc/twotone.md, doc/twotone.png | the two-tone sweep at tt, IM3 and fundamental against input power, with the intercept |
| `make gain-code` | doc/gain-code.md, doc/gain-code.png | gain against code at the five corners, from the transistors, with each corner's calibrated code |
| `make curves` | doc/curves.md, doc/gain-rf.png, doc/wake.png, doc/calibration.png, doc/port.png | gain against RF power, the wake transient and one calibration's trace at tt; gain against IF at 50 to 200 MHz with the -1 dB IF, the RF return loss from 1.85 to 1.95 GHz and the LO feedthrough at the IF pins, at tt, ss_cold and ff_hot |
| `make crossings` | doc/crossings.md | calibration and gain at the six crossing corners under mismatch |

The project needs these tools on the machine: ngspice 45 with d_cosim and
Icarus support, Icarus Verilog 13, Yosys, OpenROAD with the ORFS flow under
`$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Magic and
Netgen, Python 3 with numpy and pytest (matplotlib for the curves), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every row of the specification, runs DRC and LVS and extracts the core and
the analog level. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

The pins and their tolerances are in section 4 of the datasheet.

## 4 Run time

The CI run of section 2 took 24 min 45 s on this 8-core machine with an
empty HOME, and 9,734 CPU-seconds (162 CPU-minutes, 9,521 s user and 213 s
system, read by /usr/bin/time around `bash .ci/run`). The second run on
commit eec9400 did the same work with the same values and took 26 min 25 s
and 10,487 CPU-seconds (174.8 CPU-minutes, 10,263 s user and 224 s system).
A third run, on commit a11610b, which differs from the second only in
documents, gave values.csv files that write the same datasheet table
and took 29 min 53 s and 11,460 CPU-seconds (191 CPU-minutes, 11,220 s user
and 240 s system). The machine is shared, and the same ngspice run has
taken up to 40 % more CPU time from one run to the next under load
(doc/notes/calibration-cpu.md), so the three figures show the spread of the
cost rather than fix it. At the highest a 2-core machine needs at least 96
minutes, against CI's limit of 120.
The flow took about 80 s with 8 threads and the project's own tests under a
minute. signoff/mixer.toml took about 21 minutes, of which its spec check
was 1088 s and its three planted faults 176 s, signoff/mixer_analog.toml
68 s (DRC 10 s, LVS 3 s, extraction 3 s, the gain bench 62 s, its fault
5 s) and signoff/mixer_core.toml 55 s (DRC 7 s, LVS 2 s, extraction 2 s,
the core and stress benches 50 s). The longest single bench runs were the
compression staircase, 250 to 282 s with its calibration, and the
powerdown transient (223 s at ff_hot). These are wall-clock times of runs
that shared the machine, read from the run folders.

The previous release's clean-clone run took 211 CPU-minutes. Most of the
cut comes from the calibration transient, which about 130 runs of CI
repeat. ngspice lowers the truncation tolerance trtol from 7 to 1 for the
whole circuit once it holds an XSPICE device, here only the co-simulated
controller and its bridges, so the deck restores it with `.option xtrtol=7`
and steps at 0.5 ns at most. Its analysis time fell from 43.5 to 23.8 s a
run, with every code, cycle count and drop of the 50 calibration samples
unchanged. The compression staircase takes 2 dB steps away from its start
and knee, and one calibration serves the three isolation cases. The checks
are in doc/notes/calibration-cpu.md. The extracted level holds about three
times the devices of its schematics, because every finger is a device of
its own, so the long transients run at a 10 ps step with KLU.

## 5 Layout of the repository

| folder | contents |
|---|---|
| circuit | one hand-written subcircuit a leaf block, mixer_core.sp and mixer.sp |
| layout | mixer_core.py and mixer.py, the klayout.db scripts that draw the core and, around it, the analog level |
| bench | ngspice decks, the bench scripts (calibrated.py, model.py, logic.py, stress.py, noise_estimate.py) and the controller's bench around the model |
| analysis | tone, compression, intercept, extrapolation, noise, settling, reflection and pole measurements |
| model | the real-number model and its gain run |
| rtl | the calibration controller and its co-simulation wrapper |
| flow | the controller's ORFS configuration, constraints, run script and timing bench |
| synth | the converter from the routed netlist to kit-cell SPICE |
| signoff | the locked limits, the three configurations and the pending list |
| crossings, curves | the crossing corners and the recorded sweeps, run outside CI |
| doc | the datasheet and its table writer, the design review, the records of the sweeps, the plots and the design-failure notes |
| tests | the project's own tests, their cases and the planted faults |
