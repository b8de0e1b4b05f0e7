# StrongARM kickback and latch loading

## Failure

The first cut was a plain StrongARM with its 8/1 input pair on the pins, a
weak 2/0.5 tail and the NAND SR latch on the latch nodes. In the trip-point
testbench at tt it decided wrongly at +5 mV on its first firing, and a
ramp of ±40 mV gave the trip points below.

| copy of the comparator | trip falling | trip rising | mean |
|---|---|---|---|
| tap on 17 kohm, replica on 800 ohm | -23.1 mV | +5.1 mV | -9.0 mV |
| both inputs on 800 ohm | -13.1 mV | +13.1 mV | 0.0 mV |

The architecture budgets 3 mV for kickback and settling and 8 mV of offset
at 3 sigma (Self-calibrating 1.9 GHz single-balanced mixer: architecture,
section 4), so both the shift and the hysteresis broke the calibration
budget.

## Cause

Two faults were present together.

When the tail turns on, the input devices go from the edge of inversion to
full inversion, and each gate draws several tens of fC from its pin. Both
pins carry the same 2 pF, so the step is common mode (about 19 mV), but the
replica node recovers in 1.6 ns while the tap takes 34 ns. The tap is still
low when the latch decides, and the charge that returns at reset leaves it
high at the next firing, so the trip moved by about -9 mV. More decoupling
on the tap would only spread the error over more periods.

A NAND input loads its latch node by an amount that depends on the state
that it stores, because the series nfet below it is on or off. The latch
nodes carry only a few fF, so the stored state biased the next decision by
about 13 mV either way.

## Fix

The input pair no longer sits on the pins. Two pfet switches sample the
inputs onto 200 fF MIM capacitors while the comparator resets, and they
open two gate delays before the tail turns on. The tail is precharged to
VDD at reset, so the channel charge of the pair is gone before the
switches close again, which a slow NOR pull-up delays by 1.3 to 3.9 ns. The
NAND latch is driven through two inverters on each side, and the first
inverter loads both latch nodes equally whatever the stored state.

After the fix the trip point is within ±0.13 mV of zero at all five
corners, with no hysteresis and no shift between the two copies. The
largest disturbance on the replica node is 0.18 mV (ff, 85 C).

The sampled gates float while the latch fires, so ngspice's default
reltol of 1e-3 loses enough of their charge to flip decisions within 5 mV
at ss and -40 C. Every deck in which the comparator fires (its own
testbenches, calibrate.sp and replica_drop.sp) sets reltol to 1e-4.

## Offset

With the first sampled version (1 um2 latch nfets, 2/0.5 tail), 10 mismatch
samples at tt gave 4.1 mV rms, or about 12 mV at 3 sigma. A 10 mV shift on
one device showed that a latch nfet was referred to the input at 0.5 and
the input pair at 1.0, while the latch pfets, reset devices, switches and
buffers were below 0.05. A 0.5/0.5 tail lowers the latch nfet's weight to
0.3 by letting the pair gain longer before regeneration. With 4/0.5 latch
nfets and a 16/1 pair, 20 samples at tt gave 1.86 mV rms (5.6 mV at 3
sigma), and 10 samples each gave 1.16 mV at ss and -40 C and 1.74 mV at ff
and 85 C.
