# Reference sensing, core supply and the replica joint

## Failure

The drawn analog level passed DRC, LVS and every row, yet its calibration
carried two systematic errors that a capacitance-only extraction cannot
show (Design review of the architecture, section 5, findings 37, 38 and 42).

The reference divider's top unit XR1 landed on the level's vdd strap beside
the core's only supply feed, one met5 line 1.6 um wide and about 105 um
long with one via4 cut at each end. About 2.5 mA flows in that feed during
calibration, so the tap and R_rep's supply head differed by about 9.5 mV
(calculated in the review), more than the comparator's 8 mV budget.

R_rep's two units stood at places 2 and 7 of the load row and were joined
by a met2 line 0.4 um wide and about 36 um long with eight via1 cuts at
each end. That is about 12 ohm, 1.5 % of 800 ohm, while the Rc units leave
by short wide stubs. With 12 ohm inserted at the joint in an extracted
netlist, replica_tracking read -2.55 % at ff_hot.

## Cause

The tap is set by the divider's six units between XR1's top head and VREF,
and the comparator holds the replica drop equal to it. Any drop between the
point where XR1 is referenced and R_rep's head moves the trimmed drop one
for one. Even with XR1 on R_rep's head, VREF is 1.2 V below the pin's VDD,
so a sixth of the drop from the pin to the head still reaches the tap.

## Fix

The load row is now dummy, Rcp, Rcn, Rrep1, Rrep2, Rcn, Rcp, dummy
(layout/mixer_core.py, the load array). Every group keeps its centroid on
the row's centre, and R_rep's joint is a met1 bridge across the 4.4 um gap
between its neighbouring bottom heads, with no via. The centroids printed
by `python3 layout/mixer_core.py --centroids` are given below.

| group | places in the row | centroid offset |
|---|---|---|
| dummy | 1, 8 | 0.000 um |
| Rcp | 2, 7 | 0.000 um |
| Rcn | 3, 6 | 0.000 um |
| R_rep | 4, 5 | 0.000 um |

XR1's top head and the bottom plate of the divider's Ck are off the
divider's vdd strap. They meet on Ck's met3 riser, which a sense line joins
to Rrep1's supply column. The line runs on met2 in the 1.6 um gap between
the supply heads and the vdd bus, rises on met4 beside the replica's Ck,
crosses under the core's rings on met3 to the core's top edge, and reaches
the divider's Ck plate on met3 in the level. It meets the vdd network at
Rrep1's column alone, so it carries only the divider's 10 uA. This was
checked on the drawn level with klayout's net extraction: XR1's head and
the vdd pin are one net as drawn, and two nets once the eight via1 cuts
where the line meets Rrep1's column are removed. The line stays above the
core, far from lo_p, lo_n and the switch gates.

The core's vdd now enters by two met4 straps that run from the ring's top
corners over the IF filters and onto both ends of the load bus, each with
a via3 array of 899 cuts on the bus. In the level a met5 strap 20 um wide
runs from the vdd pin (14 um wide, on met4 at the top edge, 40 via4 cuts)
down over the divider's resistor row, and a met5 band 15.5 um high crosses
the top of the core. Both land on the core's straps by via4 arrays of 143
cuts at the left corner and 144 and 252 cuts under the band on the left and right. The
comparator's vdd joins the strap on met5. The single met5 line and its
two via4 cuts are gone, and the level and the core keep their sizes
(160.0 by 302.0 um, 48320 um2, and 137.3 by 145.1 um).

## Figures

The reading below is printed by `make resistance` (layout/mixer.py
--resistance), which counts squares and cuts from the scripts' own
coordinates. Sheet and cut values are the kit's typical ones from its Magic
technology file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract
style ngspice): 0.125 ohm a square on met1 and met2, 0.047 on met3 and
met4, 0.029 on met5, and 4.5, 3.41, 3.41 and 0.38 ohm a cut of via1, via2,
via3 and via4. Plates are counted along the current's Manhattan path at
their narrow width, and the left feed is counted alone, without the band's
right-hand arrays in parallel, so the supply figures are upper bounds.

Magic's resistance extraction (`extresist all` on the flattened level, kit
rc file) was tried once outside the project as a cross-check. It gave
1.32 ohm from the vdd pin to Rrep1's supply terminal, against 1.07 ohm
counted to the sense tap, and 23.3 ohm from that terminal to XR1's. Its
figures run between device terminals, so they can hold part of the
resistor heads (poly and contacts), which every unit shares and the count
leaves out. Across the joint it gave 11.0 ohm between R_rep's two terminals
as one lumped resistor, which could not be split into heads and bridge.
The difference between the two readings was not resolved, so the
extraction was not made a make target.

| path | from, to | current used | resistance |
|---|---|---|---|
| vdd | pin to the load bus at Rrep1 (via4 arrays, met5 strap, core strap, via3 array, met3 bus) | 2.5 mA, the core's whole current | 0.581 ohm |
| head | load bus down Rrep1's supply stack to the sense tap | 0.25 mA, the replica's | 0.489 ohm |
| sense | Rrep1's column to XR1's top head, through the divider's Ck plate | 10 uA, the divider's | 12.24 ohm |
| rep | Rrep2's top head to the comparator's inn | none | 5.27 ohm |
| tap | XR1's bottom head to the comparator's inp | none | 4.65 ohm |
| R_rep joint | met1 bridge, head centre to head centre | 0.25 mA | 0.442 ohm |
| Rc output stub | one unit's bottom head to its IF bus (via1, via2 and via3 stack, met4 stub, via3) | 0.5 mA | 0.681 ohm |

The supply drop from the pin to R_rep's head is 1.574 mV, of which a sixth,
0.262 mV, reaches the tap. The sense line adds 0.122 mV, so the tap's
supply point sits 0.385 mV from R_rep's during calibration, against about
9.5 mV before. The joint is 0.055 % of R_rep's 800 ohm, against 1.5 %
before. The two stubs of one side are 0.170 % of its 200 ohm. rep and tap
carry no DC current, because the comparator samples them onto its 200 fF
capacitors before it fires.

What these leave in the figures was calculated, not simulated. The 0.385 mV
moves the trimmed drop by 0.2 % of 200 mV, under 0.02 dB of gain. The joint
and the stubs put Rc about 0.1 % higher against R_rep/4 than drawn units
alone would, so the main drop sits about 0.1 % above the replica's, which
adds about +0.1 % to replica_tracking. Its simulated worst case, +1.36 % at
ss_cold, would read about +1.5 % against the row's 2 %.

The capacitance-only extraction moves nothing of this, so the simulated
figures are unchanged. `signoff run -j 3` of signoff/mixer_core.toml and of
signoff/mixer_analog.toml both ended SIGNOFF PASS on the redrawn GDS, with
analog_gain from 5.13 to 7.30 dB over the corners and both layout faults
caught by lvs. `signoff sim signoff/mixer.toml calibration --corner
tt --samples 0` on the redrawn level gave code 10 in 25 cycles and a drop
of 200.38 mV, as before. The extracted coupling from lo_p, lo_n and the
switch gates to rep, tap, held_p, held_n and gate
(build/extracted/mixer.spice, `signoff extract signoff/mixer_analog.toml
mixer`) stays at 0.41 fF at most, from gate_n to rep. rep's capacitance to
vdd rose from 89 to 130 fF, because the met5 band passes over the
replica's Ck, which is itself 2 pF from rep to vdd.
