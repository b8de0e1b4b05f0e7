# Clock harmonic on the IF

## Failure

The fifth harmonic of the 20 MHz clock falls exactly on the 100 MHz IF. In
the first release the comparator's clock pin sat on the free-running clk,
so its input NOR gate and the wire to it toggled through every burst. The
controller's own clock gate kept its flops quiet, but not the comparator.

At tt, after a calibration with the co-simulated controller and with 1 fF
from the comparator's clock pin to if_p, the 100 MHz tone was 25.0 uV peak
on if_p and 22.3 uV across the outputs, with RF off and the LO parked. With
the calibrated gain of 6.0 dB that is about -49 dBc against the IF of a
-40 dBm input (calculated). No schematic bench sees the path, because the
coupling only exists in a layout.

## Cause

The comparator was the one block that took clk directly. Its gate of
cal_en and en keeps the StrongARM from firing outside calibration, but the
pin itself, the wire and the gate capacitance of the NOR input still
carried the full clock swing.

## Fix

The controller brings the output of its sky130_fd_sc_hd__dlclkp gate out
as cal_clk, and the comparator's clock pin of the mixer takes it in place
of clk. The free clk now reaches only the clock gate and the cal_start flop
inside the controller, which synthesis asserts.

The gate opens on the start edge and closes after the commit edge, so
cal_clk gives exactly 26 rising edges a run and stays low otherwise. The
comparator fires on each falling edge in between. Counted from the start
edge, the decisions are read on edges 8, 12, 16, 20 and 24, and each is
fired half a period before it. The last one fires one and a half periods
before the gate closes, so no decision is lost and the SAR sequence is
unchanged.

The benches follow the controller. The calibration deck and the powerdown
deck take cal_clk from the controller (co-simulated and as kit cells). Every
deck with the code on pins holds cal_clk low through 50 ohm and leaves the
free clock off the mixer. The replica drop is therefore read with the
comparator latched after one firing and its input switches open, which
removes its kickback from that figure. The comparator's own testbenches
still clock it directly.

The clk line to the controller remains a possible path to the IF nets, so
it must be routed away from them, and that is judged on the extracted
layout.

## Verification

The controller's testbench counts the edges of cal_clk in every run and
fails on any high level of cal_clk while no run is under way. The
co-simulation smoke test checks the 26 edges and a flat cal_clk after
commit.

The runs below were made at tt outside CI. The first two are the
calibration deck lengthened to 2.4 us with 1 fF from the comparator's clock
pin to if_p, and the third is the controller as kit cells clocking one
StrongARM, with a stand-in replica whose drop reaches 200 mV between codes
19 and 20. Swings are read from 30 ns after cal_done rises to the end of the
run, and the tone over 800 ns from 100 ns after cal_done.

| run | comparator clock | edges on the pin | pin swing after commit | 100 MHz on if_p |
|---|---|---|---|---|
| co-simulated controller, mixer | clk | 48, running on | 1.8 V | 25.0 uV |
| co-simulated controller, mixer | cal_clk | 26 | 0 | below 1 nV |
| kit-cell controller, StrongARM | cal_clk | 26, code 19 | -0.13 to 0.12 mV | not taken |

With clk still running after commit, the comparator's internal clock stayed
within 0.06 mV of ground in both cal_clk runs. The gain at code 16 on pins
moved by 0.002 dB when clk was taken off the comparator pin.
