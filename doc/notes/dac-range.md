# DAC range and mirror-chain mismatch

## Failure

The first release calibrated ss transistors with low R and C at -40 C and
1.62 V to code 31 on the nominal part, and the CI samples at ff_cold reached
31 while needing about 33. Codes 0 to 8 were never used, and the code spread
by 3.2 to 4.1 codes sigma over the mismatch samples. With the present core
the same crossing needs code 35.6 at 10 uA of IBIAS, out of range.

## Cause

The chain from IBIAS to the replica current is the DAC (four 1/0.5 diode
units, 24 base units and the binary groups) and the mirror from M_ref
(5.4/0.25) to M1r (seven 2.08/0.25 fingers). Three faults were present.

The diode units ran at 1.2 V of Vsd at ss_cold, while the steering switches
held the units at 0.36 V. The switches are saturated there, so the unit
drains sit one switch Vsg below VDD, and channel-length modulation of the
0.5 um units left the DAC at 92.5% of its nominal gain at ss_cold and 99%
at ff_hot.

The mismatch came from small devices at high gm/Id. The kit's matching
constants (Avt of 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8)
give the estimate below at ss_cold, next to 30 samples of the chain at code
16 with the sign-off's seeds.

| part | area | sigma Vt | gm/Id | estimate | sampled |
|---|---|---|---|---|---|
| DAC diode, 4 units | 2 um2 | 4.1 mV | 10.2 | 4.2% | |
| DAC units on, 40 | 20 um2 | 1.3 mV | 10.2 | 1.3% | |
| DAC gain | | | | 4.4% | 4.2% |
| M_ref | 1.35 um2 | 2.9 mV | 11.1 | 3.2% | |
| M1r | 3.64 um2 | 1.8 mV | 11.1 | 1.9% | |
| mirror gain | | | | 3.7% | 4.5% |
| chain | | | | 5.8% | 5.8% |

The range was also placed badly. The DAC current that calibration needs,
over the corners, the crossings and IBIAS at 9 to 11 uA, spans a factor of
1.94, and
the mirror ratio of M_ref to M1r falls from 0.96 to 0.85 of its width ratio
where the tail is lowest (ss, low R, cold), which is also where the most
current is needed.

## Fix

The diode's drain now reaches the ibias pin through XMsd, a switch with its
gate on vss at the same current density as the steering switches, and the
diode units take their gate from the pin. Both the diode and the units then
sit one switch Vsg below VDD. The diode is at 0.53 V of Vsd and the units at
0.47 to 0.48 V at ss_cold, and the DAC gives at least 98.9% of its nominal
gain at every corner and crossing.

The 5-bit range was moved and the devices were enlarged as follows.

| item | first release | now |
|---|---|---|
| unit | pfet 1/0.5 | pfet 2.5/1 |
| diode, base units | 4, 24 | 2, 12 |
| unit current at 10 uA | 2.5 uA | 5 uA |
| I_DAC | 2.5 uA x (24 + code) | 5 uA x (12 + code) |
| steering switches | 0.42 to 4 um, 0.15 um long | 1 um a unit, 0.15 um long, and XMsd for the diode |
| M_ref | 5.4/0.25, 2 fingers | three 2.08/0.25 fingers of M1 |
| M1 : M_ref | 20 | 52/3 |
| DAC gate line | about 0.3 pF | about 0.9 pF |

The product of diode units and M_ref fingers sets the gain from IBIAS to the
replica. A product of 6 covers the needed span with about 25% to spare at
each end, while 8 would leave about 10% against some 14% of mismatch at 3
sigma. Of its splits, two diode units and three fingers give
the least mismatch. At ss_cold the estimate is now 2.3% for the DAC gain
(units at gm/Id 8.6) and 3.1% for the mirror (M_ref at 2.7 mV of sigma Vt),
and 30 samples give 2.8%, 3.9% and 4.6% for the chain. The code moves by
about 1.3 codes sigma. The units' W/L of 2.5 keeps them saturated at
ss_cold and the ibias pin at 0.30 V, and their total of 112 um2 of gate
brings the wake at ss_cold from 70 ns to 100 ns.

## Results

The runs below use the schematic core (`signoff sim signoff/mixer.toml
BENCH --corner C --schematic`), with the sign-off's fixed seeds and 10
mismatch samples for the calibration.

| corner | codes over 10 samples | drop (mV) | from 0 / from 31 | gain, nominal (dB) |
|---|---|---|---|---|
| tt | 8 to 12 | 191.5 to 198.7 | 8 / 19 | 5.99 (code 11) |
| ss_cold | 7 to 11 | 192.2 to 200.0 | 7 / 20 | 7.21 (code 10) |
| ss_hot | 6 to 9 | 189.2 to 198.8 | 6 / 22 | 5.20 (code 8) |
| ff_cold | 11 to 16 | 192.4 to 198.2 | 11 / 15 | 6.99 (code 15) |
| ff_hot | 10 to 14 | 191.8 to 199.0 | 10 / 17 | 5.15 (code 13) |

Every calibration took 25 cycles. The wake at ss_cold is 100 ns and the
power-down current at ff_hot is 0.93 uA. The crossings, with IBIAS at 9 and
11 uA on two of them, are recorded in the corner-crossings document.
