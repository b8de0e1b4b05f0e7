* ==============================================================================
* if_load.sp : IF load resistors and sum-frequency filter
* ==============================================================================

.subckt if_load vdd outp outn vss

* load resistors, one 200 ohm unit each side
* 5.73 um wide for 1 mA and low head resistance
XRcp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRcn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* sum-frequency filter
* 1 pF each side with the 1 pF load puts the pole near 400 MHz with Rc
XCfp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCfn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4


.ends if_load
