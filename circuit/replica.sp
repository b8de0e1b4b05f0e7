* ==============================================================================
* replica.sp : one-eighth replica leg of the mixer current
* ==============================================================================
* M1r and its switch copy M1 and one switch at an eighth of the current, and
* R_rep = 4 Rc, so the drop at rep equals the per-side drop of the IF load.

.subckt replica vdd vss mirror rep en cal_en

* replica of M1, seven of its 2.08 um fingers, exactly M1/8
* The raised switch gate below sets this tail within the range where the LO
* holds the main tail, so the two share one channel-length modulation.
XM1r     tail    mirror  vss  vss sky130_fd_pr__nfet_01v8 w=14.56 l=0.25 nf=7 ad=2.41 as=2.41 pd=18.96 ps=18.96
* off dummy on M1r's last drain stripe, one of M1's fingers, gate on vss
XMd1r    tail    vss     vss  vss sky130_fd_pr__nfet_01v8 w=2.08  l=0.25 nf=1 ad=0.3016 as=0.3016 pd=2.37 ps=2.37

* replica switch, M2/4 at the same current density as one switch with the LO parked
XM2r     rep     gate    tail vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 nf=10 ad=2.9   as=3.48  pd=22.9  ps=27.48
* off dummies on M2r's end stripes, one switch finger each, gate on vss
XMd2r1   tail    vss     vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.29 ps=2.29
XMd2r2   tail    vss     vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.29 ps=2.29

* R_rep, two of the load's 400 ohm units in series, 4 Rc
XRrep1   vdd     rep1    vss sky130_fd_pr__res_high_po w=2.85 l=2.25
XRrep2   rep1    rep     vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* comparator decoupling C_k, 2 pF to vdd
* Matches the divider tap, and takes the comparator kickback.
XCk      rep     vdd     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* calibration enable, cal_en and en, minimum static gates
XMnandpa cal_on_b cal_en vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandpb cal_on_b en     vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandna cal_on_b cal_en nand_mid vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandnb nand_mid en     vss      vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* switch gate divider, nine equal units from the enable pfet to vss
* Tapped below the top unit over six units and a parallel pair, 6.5/7.5 of the
* string, so the gate sits about 0.86 VDD. That sets the replica tail midway
* between the lifts that a 0 dBm and a -3 dBm LO give the main tail.
* R_g's 6 kohm unit, so the 45 kohm string draws at most 44 uA at 1.98 V.
XRdiv1   div_top  gate     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv2   gate     div2     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv3   div2     div3     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv4   div3     div4     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv5   div4     div5     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv6   div5     div6     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv7   div6     div7     vss sky130_fd_pr__res_high_po w=1.41 l=24.85
* foot pair, one half unit, so that the ratio needs no odd unit value
XRdiv8   div7     vss      vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XRdiv9   div7     vss      vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* divider enable, 8/0.15 in 8 fingers, on while calibrating
* About 0.5 kohm, so its drop lowers the tap by about 1% of VDD.
XMdiv    div_top  cal_on_b vdd    vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=8 ad=1.16  as=1.45  pd=10.32 ps=12.9

* gate pull-down, grounds M2r when calibration is off
XMoff    gate     cal_on_b vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58


.ends replica
