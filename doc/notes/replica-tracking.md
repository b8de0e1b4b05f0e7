# Replica tracking with the LO running

## Failure

The row replica_tracking holds the main per-side drop, read with LO and RF
running at the calibrated code, within 2 % either way of the replica's drop
from the same calibration. On the extracted core, before the IF loads were
split into 400 ohm units, with M1r as seven of M1's 52 fingers and M2r in
10 fingers, it read as below, and failed at both ff corners.

| view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted core, M2r 10 fingers | -1.80 | +0.91 | -0.44 | -2.14 | -2.97 |

## Cause

Calibration runs with the LO parked, and in operation the LO lifts the main
tail by 0.25 to 0.26 V at every corner. M1's current rises over that lift
by channel-length modulation, by 4.4 % at ff_hot up to 8.4 % at ss_cold,
since the rise depends on how far M1 is in saturation. M1r was made M1/8
plus 7.7 % (7/52 against 1/8) to cover the rise, with M2r's gate at lo_bias
like a parked switch, and a fixed oversize can match a rise that moves by
4 % over the corners at one corner only. M2r's DC bias and the resistors
were ruled out.

Two hand-patched runs on the extracted core tested the remedy. With an
exact replica ratio and M2r's gate held about 0.3 V above lo_bias, so that
the replica tail sits where the main tail runs with the LO on, the row read
-0.21 to +0.12 % at all five corners. With the gate at 0.88 of cal_on,
about 0.88 VDD, it read -0.54 to +0.48 %.

## Attempts

| attempt | view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1, M2r in 8 fingers | extracted core | -1.40 | +1.60 | +0.25 | -1.84 | -2.65 |
| 2, M2r in 6 fingers | not run | | | | | |
| 3a, exact ratio, gate at 7/8 VDD | schematic | +0.56 | +1.79 | +1.45 | -0.32 | -0.43 |
| 3b, exact ratio, gate at 9/10 VDD | schematic | -0.20 | +0.89 | +0.68 | -1.14 | -1.12 |

Attempt 1 narrowed M2r, which raised its Vgs and so lowered the replica
tail and M1r's current. It moved every corner up by 0.3 to 0.7 % and still
failed at ff_hot. Attempt 2, M2r in 6 fingers, failed its
drawing and was predicted to miss: the same step again, if the corners moved
as they did in attempt 1, puts ff_hot near -2.3 % and ss_cold near +2.3 %.
A fixed change to the replica cannot follow a rise that differs by 4 %
between the corners.

Attempt 3 removes the oversize and moves the replica tail instead. M1 is 56
fingers, so M1r's seven fingers are exactly M1/8, and M2r's gate is raised
above lo_bias during calibration by a resistor divider. The analog level's
layout was not ready, so both of its taps were run on the schematics
(`signoff sim signoff/mixer.toml tracking --corner C --schematic`). On the
same schematics the design before the change read as below, which puts the
schematic 0.2 to 0.6 % above the extracted core at tt and ss and 0.2 %
below it at ff.

| view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| schematic, before the change | -1.59 | +1.50 | +0.05 | -2.33 | -3.16 |

A divider tap follows VDD, while the lift that the LO gives the main tail
does not. With lo_bias at 3/4 VDD, a tap at 7/8 VDD puts M2r's gate 0.19 V
above lo_bias at 1.62 V and 0.23 V at 1.98 V (after the enable pfet's drop),
less than the 0.3 V that centred the hand-patched run, and left ss_cold at
+1.79 %. A tap at 9/10 VDD puts it 0.23 and 0.28 V above, and the corners
fall between -1.14 and +0.89 %. The spread of about 2 % between ss and ff
that remains comes from the tap following VDD.

On the extracted analog level, with the divider drawn in the core, the row
reads as below (`signoff sim signoff/mixer.toml gain --corner C`, one run a
corner, nominal devices). It holds at every corner.

| view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted level, attempt 3b | -0.41 | +0.14 | +0.07 | -0.88 | -0.89 |

The same runs' ten mismatch samples at tt spread the figure from -5.6 to
+4.0 % (sigma 2.9 %). That spread is the mismatch between the replica's
string and the loads and between M1r and M1, which calibration cannot see;
the row is judged on nominal devices, and the spread reaches the gain as
the 0.17 dB sigma of gain_mismatch.

## Fix

- M1 is 56 fingers of 2.08/0.25 (116.48 um), the mirror is 56:3, and M1r
  stays seven fingers, exactly M1/8. R_rep stays 4 Rc.
- M2r's gate comes from a tap at 9/10 of a divider of ten equal 6 kohm
  res_high_po units (R_g's unit), fed from VDD through an 8/0.15 pfet that
  is on with cal_on, and the existing pull-down grounds the gate when
  calibration is off. The transmission gate from lo_bias and the cal_on
  inverter that drove it are gone, and lo_bias no longer enters the
  replica. The core keeps its lo_bias port for the main switches.
- The units are drawn as one row with a dummy at each end, right of Cc,
  with the pfet and the pull-down in one column of the logic. The core's
  outline and its port labels are where they were.

The divider, on the replica's schematic:

| corner | VDD | string current | tap | tap over 3/4 VDD | pfet drop |
|---|---|---|---|---|---|
| tt | 1.80 V | 29.8 uA | 1.608 V | 0.258 V | 14 mV |
| ss_cold | 1.62 V | 24.4 uA | 1.445 V | 0.230 V | 14 mV |
| ss_hot | 1.62 V | 23.0 uA | 1.446 V | 0.231 V | 13 mV |
| ff_cold | 1.98 V | 39.2 uA | 1.769 V | 0.284 V | 15 mV |
| ff_hot | 1.98 V | 36.9 uA | 1.770 V | 0.285 V | 14 mV |

With calibration off the gate sits below 1 mV, and the pfet leaks 0.38 uA
through the string at ff_hot.

## Results

Tracking is attempt 3b above. The gain and code figures below come from
the schematics, the stress and the core's DRC and LVS from the drawn core.
On the extracted level the calibrated gain reads 5.13 dB (ss_hot, code 7)
to 7.30 dB (ff_cold, code 13), 6.22 dB at tt with code 10.

| check | corner | before | after | limit |
|---|---|---|---|---|
| calibrated gain, nominal | ss_hot | 5.38 dB (code 9) | 5.58 dB (code 7) | 3 to 9 dB |
| calibrated gain, nominal | ff_cold | 7.00 dB (code 15) | 7.47 dB (code 14) | 3 to 9 dB |
| codes over 10 mismatch samples | ff_cold | | 11 to 15 | 1 to 30 |
| codes over 10 mismatch samples | ff_hot | | 10 to 13 | 1 to 30 |
| replica_stress, drawn gm row | all five | | -0.62 to -0.39 % | -2 to 2 % |
| drc and lvs, drawn core | | | pass | |

The gain rises by 0.2 to 0.5 dB, mostly because the wider M1 runs at a
higher gm/Id at the same current (9.6 against 9.25 at 2 mA and tt).

# Replica tracking at the low end of the LO range

## Failure

The datasheet allows the LO from -3 to 0 dBm a port, and replica_tracking
was judged at 0 dBm alone. With the gate tap at 9/10 of the divider, the
calibrated gain bench at -3 dBm (`signoff sim signoff/mixer.toml gain_lo_low
--corner C --samples 0`, with --tracking added to the bench) read as below
on the extracted level, and failed at all three corners.

| LO | tt | ff_cold | ff_hot |
|---|---|---|---|
| -3 dBm, tap at 9/10 | -2.13 % | -2.55 % | -2.30 % |

## Cause

A weaker LO lifts the main tail less, so M1 gains less current by
channel-length modulation and the main drop falls below the replica's. The
9/10 tap was centred on the lift of a 0 dBm LO, where the row read -0.89 %
(ff_hot) to +0.14 % (ss_cold), so the 1.7 % that the main drop loses at -3
dBm was left outside the window at tt and ff, the corners that sat low
already. Lowering M2r's gate lowers the replica tail and M1r's current, so
calibration ends at a smaller replica drop for the same main drop, and
every corner moves up. Centring the worst cases of the two levels, ss_cold
at 0 dBm and ff_cold at -3 dBm, needed every corner moved up by about 1.2 %.

## Attempts

Each attempt was drawn in the core and passed `signoff extract
signoff/mixer_core.toml mixer_core` and `signoff extract
signoff/mixer_analog.toml mixer` before it was run. The figures are
tracking_pct from single nominal runs on the extracted level, at the worst
corner of each level.

| attempt | tap | 0 dBm, ss_cold | -3 dBm, ff_cold | -3 dBm, ff_hot |
|---|---|---|---|---|
| 3b (as built) | 9/10, ten units | +0.14 % | -2.55 % | -2.30 % |
| 4a | 7/8, eight units | +1.04 % | -1.74 % | -1.62 % |
| 4b | 6.5/7.5, nine units | +1.36 % | -1.47 % | -1.39 % |

Attempt 4a met both levels but left 0.26 % at ff_cold. From the two taps,
the worst cases at the two levels balance near 0.865 of the string, which
no tap of equal units in one chain reaches in the space right of Cc (13/15
would need seventeen places, which run into the core's edge). Attempt 4b puts a parallel
pair of units at the foot of a seven-unit chain, so the tap sits below one
unit over six and a half, 0.867 of the string.

## Result

Attempt 4b is kept. The divider is nine equal 6 kohm res_high_po units in
one row with a dummy at each end, the top unit, six units in series and a
parallel pair to vss, fed through the existing enable pfet. The string of
45 kohm draws at most 44 uA during calibration. M1r stays exactly M1/8.

The gate and lo_bias below were read during calibration on the extracted
level, from the replica deck of each corner's gain run at the stored code
with the two nodes measured as well.

| corner | VDD | gate | gate over lo_bias | divider top |
|---|---|---|---|---|
| tt | 1.80 V | 1.544 V | 0.259 V | 1.782 V |
| ss_cold | 1.62 V | 1.387 V | 0.241 V | 1.601 V |
| ss_hot | 1.62 V | 1.389 V | 0.237 V | 1.602 V |
| ff_cold | 1.98 V | 1.699 V | 0.284 V | 1.961 V |
| ff_hot | 1.98 V | 1.700 V | 0.283 V | 1.962 V |

The 9/10 tap held the gate at 1.608 V at tt and 1.769 V at both ff corners,
0.32 and 0.35 V over lo_bias, so the new tap is 63 to 70 mV lower. Note that
lo_bias sits at 0.71 VDD, not 3/4 VDD, because of its enable switch.

Tracking, code and gain at the kept tap, one nominal run a corner on the
extracted level (`signoff sim signoff/mixer.toml gain --corner C --samples
0` and the same with gain_lo_low), are given below. The -3 dBm runs at
ss_cold and ss_hot are not judged and are given for completeness.

| corner | code | 0 dBm tracking | 0 dBm gain | -3 dBm tracking | -3 dBm gain |
|---|---|---|---|---|---|
| tt | 10 | +0.61 % | 6.22 dB | -1.13 % | 6.03 dB |
| ss_cold | 9 | +1.36 % | 7.27 dB | -0.95 % | 7.10 dB |
| ss_hot | 8 | +1.05 % | 5.38 dB | -0.94 % | 5.20 dB |
| ff_cold | 14 | +0.19 % | 7.46 dB | -1.47 % | 7.25 dB |
| ff_hot | 12 | +0.03 % | 5.53 dB | -1.39 % | 5.31 dB |

Both levels now hold within -1.47 and +1.36 %, with at least 0.53 % to
either limit. Codes rose by one step at ss_hot (7 to 8) and ff_cold (13 to
14), and the least gain rose from 5.13 to 5.38 dB (ss_hot). The calibration
bench gave codes 8 to 14 over the five corners, and the wake bench 120 ns
at ss_cold (`signoff sim signoff/mixer.toml wake --corner ss_cold
--samples 0`).

Ten mismatch samples (`--samples 10`) of the calibration bench at ss_hot
and ff_cold stored codes 5 to 15, and of the gain bench at ss_hot gave 4.95
to 5.43 dB. The model bench agreed with the transistors within 0.03 dB at
ss_hot and 0.27 dB at ff_cold.
