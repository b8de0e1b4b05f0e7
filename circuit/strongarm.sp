* ==============================================================================
* strongarm.sp : clock-gated StrongARM comparator with SR latch
* ==============================================================================

.subckt strongarm vdd vss inp inn clk cal_en en cmp

* ------------------------------------------------------------------------------
* Clock gate and phases
* ------------------------------------------------------------------------------
* fire = !clk & cal_en & en, delayed by four stages. clk enters a NOR gate
* and no inverter, so a clock that keeps running in power-down moves no
* internal charge. Every pfet that is off in power-down has l of 0.25 or
* more, because l = 0.15 pfets leak about 50 nA/um at ff and 85 C.

XMG1  enable_b cal_en   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static input, minimum
XMG2  enable_b en       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static input, minimum
XMG3  enable_b cal_en   stack    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static input, minimum
XMG4  stack    en       vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static input, minimum

XMG5  nor_mid  enable_b vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, drives one inverter
XMG6  clk_int  clk      nor_mid  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ clk next to the output, see above
XMG7  clk_int  clk      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMG8  clk_int  enable_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* The StrongARM fires two stages after the input switches open and stops two
* stages before they close again, so its gate charge never reaches the inputs.

XMD1  phase1   clk_int  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, delays fire past the switch opening
XMD2  phase1   clk_int  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, delays fire past the switch opening
XMD3  phase2   phase1   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, delays fire past the switch opening
XMD4  phase2   phase1   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, delays fire past the switch opening
XMD5  phase3   phase2   vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the fire buffer
XMD6  phase3   phase2   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives the fire buffer
XMD7  fire     phase3   vdd      vdd sky130_fd_pr__pfet_01v8 w=4    l=0.25 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ tail, five reset gates and the hold NOR, 20 fF
XMD8  fire     phase3   vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ tail, five reset gates and the hold NOR, 20 fF

* hold = clk_int | fire
XMH1  hold_mid clk_int  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, closes the switches after the tail precharge
XMH2  hold_b   fire     hold_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, closes the switches after the tail precharge
XMH3  hold_b   clk_int  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMH4  hold_b   fire     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMH5  hold     hold_b   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two switch gates
XMH6  hold     hold_b   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two switch gates

* ------------------------------------------------------------------------------
* Input sampling
* ------------------------------------------------------------------------------
* The inputs are sampled onto held_p and held_n while hold is low. Input
* gates tied straight to the pins drew tens of fC from each pin at every
* firing, and the 17 kohm tap cannot return that within a period.

XMS1  held_p   hold     inp      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 fC channel, settles within the reset phase
XMS2  held_n   hold     inn      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 fC channel, settles within the reset phase

* Each capacitor is two half units in one row, dummy A B B A dummy (A is
* held_p), on one vss bottom plate. Two units of 6.91 um hold the 200 fF of
* one 9.85 um plate, perimeter included. The dummies have both plates on vss.
XCS1a held_p   vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 200 fF with its pair, gates droop about 0.4 V while firing
XCS1b held_p   vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 200 fF with its pair, gates droop about 0.4 V while firing
XCS2a held_n   vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 200 fF with its pair, gates droop about 0.4 V while firing
XCS2b held_n   vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 200 fF with its pair, gates droop about 0.4 V while firing
XCd1  vss      vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ end dummy
XCd2  vss      vss      sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ end dummy

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* lat_p falls when inp is above inn.

* Input pair, 16/1 each in four fingers of 4 um, one diffusion in the order
* dummy A A B B B B A A dummy (A is XM1), two fingers sharing each drain.
XM1a  drain_p  held_p   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM1b  drain_p  held_p   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM1c  drain_p  held_p   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM1d  drain_p  held_p   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM2a  drain_n  held_n   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM2b  drain_n  held_n   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM2c  drain_n  held_n   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XM2d  drain_n  held_n   tail     vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=0.58  pd=4.29  ps=4.29  $ 16 um2 a side, pair offset 1.2 mV sigma
XMO1  tail     vss      vss      vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=1.16  pd=4.29  ps=8.58  $ off dummy, gate and far side on vss
XMO2  tail     vss      vss      vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=0.58  as=1.16  pd=4.29  ps=8.58  $ off dummy, gate and far side on vss

* Latch and resets, each p-side device drawn as the mirror image of its
* n-side one. XM12 is two halves on the axis, sharing the tail stripe.
XM3   lat_p    lat_n    drain_p  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2 um2, offset referred to the input at 0.3
XM4   lat_n    lat_p    drain_n  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2 um2, offset referred to the input at 0.3
XM5   lat_p    lat_n    vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1 um2, enters late in regeneration
XM6   lat_n    lat_p    vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 1 um2, enters late in regeneration
XM7   tail     fire     vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ weak, so the pair gains before the latch takes over
XM8   lat_p    fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, resets 10 fF in under 1 ns
XM9   lat_n    fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, resets 10 fF in under 1 ns
XM10  drain_p  fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, resets 10 fF in under 1 ns
XM11  drain_n  fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, resets 10 fF in under 1 ns
XM12a tail     fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 nf=1 ad=0.073 as=0.145 pd=0.79  ps=1.58  $ half of 1 um, on the axis, clears the pair's channel charge at reset
XM12b tail     fire     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 nf=1 ad=0.073 as=0.145 pd=0.79  ps=1.58  $ half of 1 um, on the axis, clears the pair's channel charge at reset

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Each side is buffered by two inverters. A NAND input on lat_p or lat_n
* loads it by an amount that depends on the stored state, which gave over
* 10 mV of hysteresis.

XMB1  set_b    lat_p    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on lat_p
XMB2  set_b    lat_p    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on lat_p
XMB3  set_n    set_b    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fan-out 2
XMB4  set_n    set_b    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fan-out 2
XMB5  reset_b  lat_n    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the set side
XMB6  reset_b  lat_n    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the set side
XMB7  reset_n  reset_b  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the set side
XMB8  reset_n  reset_b  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the set side

XM13  cmp      set_n    vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives 10 fF in under 1 ns
XM14  cmp      cmp_b    vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives 10 fF in under 1 ns
XM15  cmp      set_n    sr_p     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair
XM16  sr_p     cmp_b    vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair
XM17  cmp_b    reset_n  vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same as the cmp side
XM18  cmp_b    cmp      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same as the cmp side
XM19  cmp_b    reset_n  sr_n     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same as the cmp side
XM20  sr_n     cmp      vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same as the cmp side

.ends strongarm
