* ==============================================================================
* bias_dac.sp : 5-bit binary current DAC on IBIAS
* ==============================================================================
* I_DAC = 2.5 uA x (24 + code), 60 to 137.5 uA into the transconductor mirror.
* Every unit is its own instance, because m copies share one mismatch draw.

.subckt bias_dac vdd vss ibias iout code4 code3 code2 code1 code0 en

* diode on IBIAS, four units for 10 uA
* 1/0.5 units keep the shared gate line near 0.3 pF for a fast wake
XMd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base, 24 units always on while enabled
XMb1 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb5 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb6 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb7 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb8 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb9 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb10 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb11 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb12 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb13 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb14 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb15 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb16 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb17 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb18 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb19 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb20 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb21 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb22 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb23 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb24 source_base ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
XMc0_1 source0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XMc1_1 source1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1_2 source1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XMc2_1 source2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2_2 source2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2_3 source2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2_4 source2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XMc3_1 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_2 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_3 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_4 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_5 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_6 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_7 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3_8 source3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
XMc4_1 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_2 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_3 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_4 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_5 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_6 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_7 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_8 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_9 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_10 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_11 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_12 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_13 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_14 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_15 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4_16 source4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches, widths follow the group current
XMsb   source_base en_b    iout vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
XMs4   source4     code4_b iout vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMs3   source3     code3_b iout vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs2   source2     code2_b iout vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMs1   source1     code1_b iout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMs0   source0     code0_b iout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* gate line pull-up, turns every unit off in power-down
XMoff  ibias       en      vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* code and enable inverters, minimum, static
XMicode4p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMicode4n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicode3p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMicode3n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicode2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMicode2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicode1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMicode1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMicode0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMicode0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMienp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMienn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58


.ends bias_dac
