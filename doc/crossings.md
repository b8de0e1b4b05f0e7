# Corner crossings

The calibration and gain benches of the sign-off are run at the crossings of
the specification's ranges, with the resistor and capacitor corners set apart
from the process and IBIAS at the ends of its tolerance on two of them. Every
figure is a transistor-level simulation with the co-simulated controller.
This run is recorded here and is not part of CI.

## 1 Run

The table below gives the run that made this page.

| item | value |
|---|---|
| date | 2026-12-25 08:48 UTC |
| command | `signoff run -j 2 crossings/mixer_crossings.toml` |
| commit | b800cc4 with uncommitted changes |
| verdict | PASS |

## 2 Corners and results

Each crossing is listed with its settings and its figures. Rc is measured
at the loads of the simulated circuit. Codes and drops cover the mismatch
samples, and the gain is that of the nominal part.

| corner | process | VDD (V) | T (C) | R and C | IBIAS (uA) | Rc (ohm) | codes | drop (mV) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_lowrc_cold_ib9 | ss | 1.62 | -40 | low R, low C | 9 | 168.2 | 17 21 19 22 22 18 23 20 22 19 | 192.4 to 200.2 | 6.32 |
| ss_lowrc_hot | ss | 1.62 | 85 | low R, low C | 10 | 175.7 | 13 16 14 16 16 14 17 14 16 14 | 190.6 to 199.3 | 4.31 |
| ss_highrc_cold_hv | ss | 1.98 | -40 | high R, high C | 10 | 222.1 | 5 8 7 8 9 7 9 7 9 7 | 190.0 to 198.5 | 7.18 |
| ff_highrc_hot_ib11 | ff | 1.98 | 85 | high R, high C | 11 | 233.0 | 3 5 4 5 5 4 6 4 5 4 | 190.7 to 200.4 | 5.94 |
| ff_highrc_cold | ff | 1.98 | -40 | high R, high C | 10 | 223.0 | 5 8 7 8 9 6 9 7 9 7 | 190.2 to 199.1 | 7.77 |
| ff_lowrc_hot_lv | ff | 1.62 | 85 | low R, low C | 10 | 176.3 | 12 15 14 15 16 13 16 14 15 13 | 193.9 to 199.7 | 5.09 |

## 3 Rows

The rows are judged as in the sign-off, and every miss stands as printed.

| row | status | result |
|---|---|---|
| conversion_gain | pass | 7.76615 dB (at least 3, at most 9) at ff_highrc_cold; 6 values from 4.3061 to 7.7661 |
| cal_drop | pass | 190.032 mV (at least 160, at most 240) at ss_highrc_cold_hv sample 8; 60 values from 190.03 to 200.45 |
| dac_headroom | pass | 3 code (at least 1, at most 30) at ff_highrc_hot_ib11 sample 1; 60 values from 3 to 23 |
