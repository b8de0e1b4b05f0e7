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
