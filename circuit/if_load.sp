* ==============================================================================
* if_load.sp : IF load resistors and sum-frequency filter
* ==============================================================================

.subckt if_load vdd outp outn vss

* load resistors, two parallel 400 ohm units each side
* The replica's unit, 399.9 ohm at w = 2.85 and l = 2.25, so Rc is 200 ohm
* and the same units in series give R_rep = 4 Rc exactly. The two units of a
* side are separate instances, drawn A B B A.
XRcp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XRcp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XRcn1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XRcn2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* sum-frequency filter
* 1 pF each side with the 1 pF load puts the pole near 400 MHz with Rc
XCfp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCfn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4


.ends if_load
