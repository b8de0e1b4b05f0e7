# Calibration CPU time

## Failure

The clean-clone CI run that the architecture's section 12 quotes took 211
CPU-minutes (31 min 23 s on 8 cores), so a 2-core machine would need about
106 minutes against CI's 120. The architecture's section 12 asks for at
most 175 CPU-minutes without weakening any row. About half of the CPU went
into the calibration transient (bench/calibrate.sp), which about 140 runs
of CI repeat, and the next largest single run was the compression
staircase.

## Cause

ngspice lowers the transient truncation tolerance trtol from 7 to 1 for the
whole circuit as soon as the netlist holds an XSPICE device ("Reducing trtol
to 1 for xspice 'A' devices" in every calibration log). In the calibration
deck those devices are only the co-simulated controller and its bridges,
yet the whole extracted level then stepped at a seventh of its usual
truncation error, about 12,100 accepted and 2,800 rejected timepoints for
1.4 us. The deck's 0.2 ns step limit was not what set the fine steps, so
raising it alone saved little.

The variants below were run on the calibration deck of tt sample 1, taken
from the run folder of the first check below and run by ngspice with the
sign-off's start-up file and `.options acct`. The iteration count is given
rather than the time, because the machine was shared, and two runs with the
same 24,877 iterations took 24.9 and 34.6 s of CPU.

| variant | accepted timepoints | rejected timepoints | iterations | code, cycles |
|---|---|---|---|---|
| trtol 1 (XSPICE default), step at most 0.2 ns, as before | 12,107 | 2,762 | 43,557 | 11, 25 |
| trtol 1, at most 1 ns | 8,099 | 2,786 | 38,388 | 11, 25 |
| trtol 7, at most 0.2 ns | 8,959 | 838 | 29,261 | 11, 25 |
| trtol 7, at most 0.5 ns (kept) | 5,714 | 1,361 | 24,537 | 11, 25 |
| trtol 7, at most 1 ns | 4,755 | 1,426 | 24,877 | 11, 25 |
| trtol 7, at most 2 ns | 4,362 | 1,447 | 26,246 | 11, 25 |
| trtol 7, at most 5 ns | 4,236 | 1,467 | 27,068 | 11, 25 |
| trtol 7, at most 1 ns, gear | 6,044 | 2,069 | 32,632 | 11, 25 |

Steps longer than 0.5 ns saved points but cost more Newton iterations at
each, and gear integration needed more of both than trapezoidal.

## Fix

- Calibration. `.option xtrtol=7` in bench/calibrate.sp puts back the
  analog default for the whole circuit, and the step limit is 0.5 ns.
  reltol stays at 1e-4, which the comparator's floating sampled nodes need.
  Every calibrated bench, the drift runs and the calibration trace of the
  curves take the same deck.
- Compression. The staircase keeps 1 dB steps over its small-signal start
  (-30 to -28 dBm) and from -8 dBm up to 0 dBm, and takes 2 dB steps from
  -26 to -8 dBm, which puts 21 steps in 650 ns in place of 31 in 950 ns.
  P1dB lies between -5.7 and -2.7 dBm at the five corners, so the two steps
  that it is read between are the same as before. analysis/compression.py
  refuses a crossing between steps more than the fine step apart, so a knee
  that moves into the coarse band fails the row rather than losing
  resolution.
- Comparator. The trip sweep of bench/comparator_trip.sp, 3.3 us after
  the calibration, is stepped at 0.5 ns at most in place of 0.2 ns. It
  holds no XSPICE device, so its trtol was already 7.
- Isolation. One calibration serves three runs of bench/isolation.sp (the
  LO as specified, with 0.5 dB and 5 degrees of imbalance, and with the LO
  off), each in its own folder. The bench prints lo_rf_db for the locked row
  lo_rf_isolation and lo_rf_imbalanced_db and floor_db for the project's
  rows isolation_imbalanced and isolation_floor, whose own benches are gone.

## Check

Every figure below was taken before and after the change with `signoff sim
signoff/mixer.toml BENCH --corner ... -j N` on the extracted analog level.
The runs before the change were made at commit 0156e0f (the calibration
bench in this checkout before any edit, the others in an unchanged copy of
it), the runs after it on this branch.

The calibration bench ran with the rows' own 10 mismatch samples at all five
corners (`signoff sim signoff/mixer.toml calibration --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`). Every sample kept its code and its
25 cycles, and drop_mv, which bench/replica_drop.sp reads at that code, is
the same to the printed digit. The calibration transient's own replica drop
(drop_start_mv in calibrate.log, read 150 to 200 ns after the start) moved
by at most 1.0 uV. The codes of samples 1 to 10 are given below.

| corner | codes before | codes after | cycles | largest drop_mv difference | largest drop_start_mv difference | mean accepted timepoints before, after |
|---|---|---|---|---|---|---|
| tt | 11 12 10 8 12 8 10 10 8 8 | 11 12 10 8 12 8 10 10 8 8 | 25 | 0 mV | 0.9 uV | 12,175, 5,750 |
| ss_cold | 10 11 9 7 11 6 9 9 7 7 | 10 11 9 7 11 6 9 9 7 7 | 25 | 0 mV | 0.5 uV | 11,828, 5,477 |
| ss_hot | 8 9 8 6 9 5 8 7 6 6 | 8 9 8 6 9 5 8 7 6 6 | 25 | 0 mV | 1.0 uV | 11,232, 5,291 |
| ff_cold | 15 16 13 12 15 10 14 13 12 11 | 15 16 13 12 15 10 14 13 12 11 | 25 | 0 mV | 0.2 uV | 12,994, 6,020 |
| ff_hot | 13 14 12 10 14 10 12 12 10 10 | 13 14 12 10 14 10 12 12 10 10 | 25 | 0 mV | 0.6 uV | 12,430, 5,834 |

The compression bench ran at the five corners (`signoff sim
signoff/mixer.toml compression --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 1`). Each corner calibrated to the same code in 25 cycles, and P1dB
moved by at most 0.00003 dB.

| corner | code | p1db_dbm before | p1db_dbm after |
|---|---|---|---|
| tt | 10 | -4.11877 | -4.11877 |
| ss_cold | 9 | -5.67737 | -5.67740 |
| ss_hot | 7 | -4.82327 | -4.82328 |
| ff_cold | 13 | -3.52917 | -3.52917 |
| ff_hot | 12 | -2.70941 | -2.70941 |

The comparator bench ran at tt with its 10 samples (`signoff sim
signoff/mixer.toml comparator --corner tt`), before the change, after the
calibration change alone (-j 1) and after the trip sweep's step as well
(-j 3). With the calibration change alone every figure of every run was the
same to the printed digit. With the trip sweep's step as well every run kept
its code and 25 cycles, and the figures moved as below.

| figure | largest difference | row before | row after |
|---|---|---|---|
| trip_mv, 10 samples | 0.0015 mV | comparator_offset 7.1165 mV (3 sigma), comparator_mean_offset 0.0856 mV | 7.1172 mV, 0.0853 mV |
| trip_mv, nominal | 0.0018 mV | comparator_trip -0.1077 mV | -0.1094 mV |
| hysteresis_mv | 0.0078 mV | | |
| step_mv | 0.0051 mV | | |
| start_mv | 0.0028 mV | | |

The row comparator_trip is also judged at the other four corners, which
ran without samples before and after the whole change (`signoff sim
signoff/mixer.toml comparator --corner ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`). Each kept its code and 25 cycles, trip_mv moved by at most
0.0023 mV, hysteresis_mv, step_mv and start_mv by at most 0.0020 mV, and the
row's worst value went from 0.3835 to 0.3812 mV (ss_cold).

The sweep moves the tap by about 1 mV a firing, so trip_mv moved by under
a four-hundredth of that step and hysteresis_mv by under a hundredth.

The three isolation benches ran at the five corners before the change
(`signoff sim signoff/mixer.toml isolation isolation_imbalanced
isolation_floor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`), and the
one isolation bench after it (`signoff sim signoff/mixer.toml isolation
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`). Every figure is the same
to the printed digit, in dB.

| corner | lo_rf_db | imbalanced, before and after | floor, before and after |
|---|---|---|---|
| tt | 102.643 | 63.544 | 311.135 |
| ss_cold | 102.211 | 63.3134 | 311.133 |
| ss_hot | 101.099 | 63.2421 | 305.469 |
| ff_cold | 104.44 | 64.0592 | 310.453 |
| ff_hot | 103.415 | 63.9123 | 303.679 |

## CPU time

The CPU time (user and system) of each command above was taken with
`/usr/bin/time` around `signoff sim`, and includes the level's extraction at
its start. The machine was shared with other runs throughout, and the CPU
time of the same work rose with the load (see the variants above), so the
figures compare the two states and do not give exact costs.

| bench | runs | before | after | saving |
|---|---|---|---|---|
| calibration, 10 samples at five corners | 50 | 2,443 s | 1,463 s | 980 s |
| compression, five corners | 5 | 1,560 s | 1,024 s | 536 s |
| isolation, three benches before and one after, five corners | 15, then 5 | 1,063 s | 580 s | 482 s |
| comparator at tt, 10 samples, calibration change alone | 11 | 1,180 s | 1,002 s | 178 s |

The calibration transient's own analysis time, read from the 50
calibrate.log files, fell from 43.5 to 23.8 s a run on average, and the
mean number of accepted timepoints from 12,130 to 5,680. The comparator
bench with the trip sweep's new step as well took 1,108 s at -j 3, under
more load than the -j 1 run, so the sweep's own saving was taken from a
paired run of the tt sample 1 trip deck by ngspice, the two variants side by
side: 65.9 s against 46.5 s, 19.4 s a run.

CI's whole saving is estimated from the runs of each bench in a CI run of
the three configurations (the rows' corners and samples, and the planted
faults, which rerun their row at every corner).

| part | CI runs | saving a run | saving |
|---|---|---|---|
| calibration bench | 50 | measured | 980 s |
| compression | 5 | measured | 536 s |
| isolation | 15, then 5 | measured | 482 s |
| comparator, calibration | 15 | 178 s / 11 = 16.2 s | 243 s |
| comparator, trip sweep | 15 | 19.4 s | 291 s |
| other calibrated runs: gain 25, power 1, wake 5, model 5, gain_lo_low 1, drift 2, the faults swapped_comparator 5 and if_load_rc_halved 5, and the analog configuration's gain 5 | 54 | 980 s / 50 = 19.6 s | 1,059 s |
| total | | | 3,591 s, about 60 CPU-minutes |

CI should therefore take about 211 - 60 = 151 CPU-minutes, about 76
minutes on 2 cores. Every calibration that later benches add (the two-tone,
tracking at the low LO level) costs about 24 s of analysis rather than 44 s.

The clean-clone CI run of commit af75aaa, which also holds those additions
(three more calibrated gain runs at -3 dBm of LO and a calibrated two-tone),
took 162 CPU-minutes (9,521 s user and 213 s system) and 24 min 45 s on 8
cores, read by /usr/bin/time around `bash .ci/run` with an empty HOME.

## Left out

One calibration could serve every bench of one state, but the locked limits
give the rows of that state to different benches (gain, compression,
isolation, power, wake, model, comparator, calibration), so that was not
done. At the nominal corners 32 calibrations of mixer.toml would become 5,
and if the samples of one number are the same draw in every bench, as their
seeds suggest, the 20 samples of gain_mismatch and the 10 of the comparator
could reuse those of the calibration bench. That is 57 calibrations, about
57 x 23.8 s = 1,360 s or 23 CPU-minutes, left to a change that moves the
lock's figure names.

The remaining fine steps of the calibration sit at the clock and comparator
edges, where the truncation error sets them. The bridges' 0.2 ns edges and
reltol=1e-4 were kept, since both bear on what the comparator decides.
The wake, gain, power and isolation decks, the replica drop and the
staircase's 10 ps step were not changed.
