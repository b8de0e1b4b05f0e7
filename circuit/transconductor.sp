* ==============================================================================
* transconductor.sp : common-source RF stage on the bias mirror
* ==============================================================================
* M1 is the output device of a 56:3 mirror fed by the current DAC at mirror.
* RF reaches its gate through C_c, and R_b brings the bias from the mirror.

.subckt transconductor vdd vss rf mirror gate tail en

* mirror reference, three of M1's 2.08 um fingers
* 3 fingers with two diode units in the DAC put the code range over the
* corners and an IBIAS 10% either way, so M1 is 56/3 of M_ref and M1r 7/3.
XMref mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6.24 l=0.25 nf=3 ad=1.206 as=1.206 pd=9.48 ps=9.48
* off dummy on M_ref's last drain stripe in M1's row, one of M1's fingers, gate on vss
XMdref mirror vss vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.25 nf=1 ad=0.3016 as=0.3016 pd=2.37 ps=2.37

* RF device, 56 fingers of 2.08 um
* 116 um sets gm/Id near 9.5 at 2 mA, centring the gain window over corners.
* L = 0.25 um halves the current rise as the LO lifts the tail.
* The finger is the replica's unit, and M1r's seven fingers are exactly M1/8.
XM1 tail gate vss vss sky130_fd_pr__nfet_01v8 w=116.48 l=0.25 nf=56 ad=16.89 as=17.49 pd=132.72 ps=137.46

* RF coupling, 2 pF, bottom plate on the driven rf side
XCc gate rf sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* gate bias resistor, 3 kohm
* R_b C_c of 6 ns for wake, and 3 kohm against 42 ohm of C_c at 1.9 GHz
XRb mirror gate vss sky130_fd_pr__res_high_po w=1.41 l=11.82

* enable inverter, minimum, static
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-down, 2/0.15, turns M1 off through R_b within about 10 ns
XMoff mirror en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58


.ends transconductor
