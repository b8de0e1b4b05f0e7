pins: conversion gain with the code on pins
* ==============================================================================
* pins.sp : conversion gain with the code on pins
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sources.sp
.include rf_port.sp
.include code_pins.sp

* The tone post commands in signoff/mixer.toml and noise_estimate.py read
* pins.txt over 60 to 80 ns, so a shorter run must move them too.

* KLU solves the extracted core about a fifth faster than the default solver.
.option klu

* device under test
Xdut vdd 0 rf lo_p lo_n if_p if_n ibias vref en
+ code4 code3 code2 code1 code0 cal_en cal_clk cmp mixer

* comparator output load, one standard-cell input
Ccmp     cmp       0       5f

.control
set num_threads=1
* 10 ps is 55 points an LO period; against 5 ps it moved the tt gain by
* 0.01 dB on the extracted core
tran 10p 80n 0 10p
let main_drop = 1000*(v(vdd)-(v(if_p)+v(if_n))/2)
meas tran main_drop_mv avg main_drop from=60n to=80n
linearize v(if_p) v(if_n) v(xdut.gate)
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(if_p) v(if_n) v(xdut.gate)
.endc
.end
