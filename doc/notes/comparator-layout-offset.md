# Comparator offset from its own wiring

## Failure

The first drawing of the StrongARM comparator passed DRC and LVS, but its
extracted netlist tripped at about -6 mV in the trip-point testbench at tt,
where the schematic trips at 0 mV. The offset budget of the comparator is
8 mV at 3 sigma for mismatch alone (Self-calibrating 1.9 GHz single-balanced
mixer: architecture, section 4), so a systematic offset of that size would
have used most of it before any device mismatch.

## Cause

The two halves were drawn with the same devices but not the same wiring.
The held gates droop by about 0.4 V while the latch fires, so any
difference between the capacitance of held_p and held_n turns into a
differential step on the pair: 1 % of unbalance gave about 4 mV. Three
paths were unequal. held_p and held_n reached their sampling capacitors by
routes of different shape and length. The fire and tail lines coupled into
one drain bus more than the other. fire's lane ran past the riser of lat_p
only, so lat_p saw its edge and lat_n did not.

## Fix

The layout was redrawn about the input pair's axis (layout/mixer.py, the
comparator section). The pair is A A B B B B A A in one diffusion with off
dummies, the sampling capacitors are dummy A B B A dummy on one vss plate,
and the held nets reach them by routes of the same shape. The latch and
reset devices stand as mirror images across the axis, the drain buses have
the tail bus between them, and fire drops to the tail switch through one
riser on each side. fire's lane runs past lat_n's riser as it passes
lat_p's.

The extracted trip point at tt is +0.5 mV on the block alone (a bench of
0.25 mV steps) and +0.28 mV on the extracted analog level through its pins
(`signoff sim signoff/mixer.toml comparator --corner tt`). held_p still
carries about 0.5 fF more than held_n in the extraction. The rows
comparator_trip, comparator_offset and comparator_mean_offset now judge the
drawn comparator on the extracted level.
