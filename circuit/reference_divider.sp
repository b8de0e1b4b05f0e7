* ==============================================================================
* reference_divider.sp : comparator threshold one sixth below VDD
* ==============================================================================
* Six units between VDD and VREF (1.2 V below VDD) put the tap near
* VDD - 200 mV. It is on only while a calibration runs.

.subckt reference_divider vdd vss vref tap en cal_en

* six 20 kohm units, 10 uA
* 1.41 um wide and 86 um long, large units for ratio matching
* The SAR keeps the largest code whose drop is below the tap, so XR1 is made
* 2.8 % long to lift the tap by half an LSB (about 4.3 mV at code 11) and
* centre the trimmed drop on 200 mV.
XR1      vdd     tap     vss sky130_fd_pr__res_high_po w=1.41 l=88.0
XR2      tap     node2   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
XR3      node2   node3   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
XR4      node3   node4   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
XR5      node4   node5   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
XR6      node5   bottom  vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* enable switch to VREF, 10/0.15, wide against the 120 kohm string
XMen     bottom  cal_on  vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* comparator decoupling C_k, 2 pF to vdd
XCk      tap     vdd     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* calibration enable, cal_en and en, minimum static gates
XMnandpa cal_on_b cal_en vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandpb cal_on_b en     vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandna cal_on_b cal_en nand_mid vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnandnb nand_mid en     vss      vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMinvp   cal_on   cal_on_b vdd    vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMinvn   cal_on   cal_on_b vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends reference_divider
