* ==============================================================================
* bias_dac.sp : 5-bit binary current DAC on IBIAS
* ==============================================================================
* I_DAC = IBIAS/2 x (12 + code), 60 to 215 uA at 10 uA into the mirror.
* Every unit is its own instance, because m copies share one mismatch draw.

.subckt bias_dac vdd vss ibias iout code4 code3 code2 code1 code0 en

* units, 2.5/1 each, 5 uA at 10 uA of IBIAS
* W/L of 2.5 keeps Vov near 0.22 V at ss_cold, inside the 0.47 V of Vsd that
* the switches leave, and 2.5 um2 a unit holds the DAC gain near 2.8% sigma.
* The 45 gates load the IBIAS line with about 0.9 pF, which IBIAS slews at
* wake, so the units must not grow.

* diode, two units
* Its drain reaches ibias through XMsd, a switch at the units' current
* density, so the diode sits at the units' Vsd at every corner.
XMd1    source_diode ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMd2    source_diode ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* base, 12 units always on while enabled
XMb1     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb2     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb3     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb4     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb5     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb6     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb7     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb8     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb9     source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb10    source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb11    source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMb12    source_base  ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 0, 1 unit
XMc0_1   source0      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 1, 2 units
XMc1_1   source1      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc1_2   source1      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 2, 4 units
XMc2_1   source2      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc2_2   source2      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc2_3   source2      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc2_4   source2      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 3, 8 units
XMc3_1   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_2   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_3   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_4   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_5   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_6   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_7   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc3_8   source3      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 4, 16 units
XMc4_1   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_2   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_3   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_4   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_5   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_6   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_7   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_8   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_9   source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_10  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_11  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_12  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_13  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_14  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_15  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMc4_16  source4      ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* steering switches, one 1/0.15 finger a unit
* Equal current density gives every switch, and the diode's XMsd, the same
* Vsg, which sets the unit drains while the switches are saturated.
XMsd   source_diode vss     ibias vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=2  ad=0.29 as=0.58 pd=2.58 ps=5.16
XMsb   source_base  en_b    iout  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XMs4   source4      code4_b iout  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMs3   source3      code3_b iout  vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=8  ad=1.16 as=1.45 pd=10.32 ps=12.9
XMs2   source2      code2_b iout  vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=4  ad=0.58 as=0.87 pd=5.16 ps=7.74
XMs1   source1      code1_b iout  vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=2  ad=0.29 as=0.58 pd=2.58 ps=5.16
XMs0   source0      code0_b iout  vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line pull-up, turns every unit off in power-down
XMoff  ibias        en      vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XMienp    en_b    en    vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMienn    en_b    en    vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias_dac
