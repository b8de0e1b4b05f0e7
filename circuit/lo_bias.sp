* ==============================================================================
* lo_bias.sp : DC bias of the switching-pair gates
* ==============================================================================

.subckt lo_bias vdd vss lo_bias en

* divider at 3/4 VDD, four 4.5 kohm units
* 3/4 lifts the tail to about 0.5 V with the LO parked, so M1 stays saturated.
* The switch drop below puts the node at 0.71 VDD.
XRtop    top     lo_bias vss sky130_fd_pr__res_high_po w=1.41 l=18.35
XRbot1   lo_bias node1   vss sky130_fd_pr__res_high_po w=1.41 l=18.35
XRbot2   node1   node2   vss sky130_fd_pr__res_high_po w=1.41 l=18.35
XRbot3   node2   vss     vss sky130_fd_pr__res_high_po w=1.41 l=18.35

* enable switch, about 1 kohm, dropping 90 mV
* At the top, so the bottom units pull the switch gates low in power-down.
XMen     top     en_b    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMinvp   en_b    en      vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMinvn   en_b    en      vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decoupling, 1 pF
* holds the LO common-mode residue off the node
XCdec    lo_bias vss     sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends lo_bias
