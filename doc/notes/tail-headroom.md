# Tail headroom with the LO parked

## Failure

The first cut biased the switch gates at 2/3 VDD, used 40/0.15 switches and
an M1 of 76/0.15. With the LO parked at its DC bias, as during calibration,
the tail sat at 0.30 V, and the per-side drop at code 16 rose from 189 mV to
223 mV (18 %) once the LO ran. A replica calibrated with the LO parked would
have set the main current that much high.

## Cause

The tail voltage is lo_bias less the Vgs of a switch carrying 1 mA with body
effect, and the LO lifts the tail average by about 0.26 V. The short channel
of M1 (L = 0.15 um) made its current follow the tail. The low tail also put
M1 far from its 1:20 reference diode, which runs at 0.86 V of drain voltage,
so code 16 gave 1.72 mA instead of 2 mA.

## Fix

The changes were made one at a time at tt.

| change | tail parked / LO running | drop rise with the LO |
|---|---|---|
| first cut | 0.30 V / not taken | 18 % |
| switches 80/0.15 | 0.35 V / 0.60 V | 18 % |
| M1 108/0.25, M_ref 5.4/0.25 | 0.34 V / 0.61 V | 7.2 % |
| lo_bias 3/4 VDD (four 4.5 kohm units) | 0.47 V / 0.73 V | 6.3 % |

M1r was made M1/8 plus 7.4 % to cover the remaining rise (7.7 % once it
became seven of M1's 52 fingers in the drawn core). After the fix the
replica leg reads within 1.1 % of the main drop with the LO running, and the
calibrated gain at tt is 6.1 dB at code 17.

## Note on hand runs

The first two rows were taken from decks run by hand without the sign-off
start-up file. SKY130 needs `set ngbehavior=hsa`, and without it the same
deck gave about 15 % more current. The last two rows and every figure since
come from runs with it, through `signoff sim` or `signoff run`.
