.. ==============================================================================
.. design_review.rst : review findings and the runs that cover them
.. ==============================================================================

=============
Design review
=============

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. They worked concrete cases by
hand calculation and ran no simulation. The plan was fixed for each accepted
finding, and no requirement was eased. The table below gives each finding
with the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_hot with en low and clk running, about 20 flops clocked at
       20 MHz draw 11 uA, so the IP exceeds 10 uA. A co-simulated
       controller draws no supply current and hides it.
     - serious
     - The controller clock is gated by sky130_fd_sc_hd__dlclkp and runs only
       during a calibration. Only the cal_start edge flop sees the free clock.
     - powerdown bench at ff_hot, clk running, the synthesized controller as
       kit transistor cells on the IP supply
   * - 2
     - With gm/Id of 11 at tt and a 50 ohm LO termination the gain leaves the
       3 to 9 dB window at ss_cold and ff_hot.
     - serious
     - M1 at gm/Id near 9, LO unterminated, comparator offset under 8 mV at
       3 sigma, replica matched with the LO running.
     - gain bench (conversion_gain) at every corner
   * - 3
     - At ss_cold a 40 ns R_b C_c, the IBIAS slew of the DAC gate line and a
       27 kohm lo_bias node push the wake past 200 ns.
     - serious
     - R_b = 3 kohm with C_c = 2 pF, lo_bias at 100 uA with a Thevenin under
       5 kohm, the DAC gate line near 0.3 pF.
     - wake bench (wake_time) at every corner
   * - 4
     - A compression bench that repeats the calibration for each of 31 RF
       levels takes 30 to 110 minutes a corner.
     - serious
     - Calibrated benches calibrate once and measure at the stored code.
       Compression steps the RF power inside one transient.
     - the CI duration and the longest bench time in the README
   * - 5
     - StrongARM kickback into an undecoupled 800 ohm replica node shifts the
       trip point by about 58 mV, so the trim settles below 160 mV.
     - serious
     - The same 2 pF MIM decouples both comparator inputs.
     - strongarm_trip bench, and cal_drop under mismatch at every corner
   * - 6
     - The plan let an abort keep the code and also reset it to 16, which
       cannot both hold.
     - minor
     - rst_n is the power-on reset. Only en falling aborts a run, and it keeps
       the stored code.
     - controller testbench cases for reset, abort and ignored starts
   * - 7
     - gm and rDS taken at the DC tail and a tanh steering law miss the tail
       ride and most of the switching loss, which spends the 0.5 dB
       agreement limit.
     - minor
     - gm and rDS at the tail's average voltage with the LO running, and the
       commutation function from a transient of the pair.
     - model_agreement, pending until the real-number model is written

2 Second review
===============

A second reading of the plan and the requirements gave the cases below. The
design had moved on by then, and each case was checked against it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Gain and isolation are judged on the schematic. A drawn LO wire with
       100 fF to the RF input would take isolation to 26 dB while the
       schematic still reports far above 30 dB.
     - serious
     - The gain and isolation benches must load the extracted core once it
       is drawn, and fail when its netlist is missing.
     - not built yet, listed as extracted_gain_isolation
   * - 9
     - The code is kept through power-down while temperature and supply
       drift. A part calibrated cold at high supply and woken hot at low
       supply loses I Rc and gain.
     - serious
     - The drift bench calibrates at one end of both ranges and measures at
       the other, at the slow and fast corners.
     - drift bench (kept_code_gain) at ss_hot and ff_cold
   * - 10
     - Calibration trims the replica current, not the current of M1. The
       threshold mismatch between M1 and M1r moves the calibrated gain, and
       no gain row has mismatch samples.
     - serious
     - Calibrated gain is run with mismatch samples at ff_cold and ss_hot.
     - gain_mismatch, ten samples at ff_cold and ss_hot
   * - 11
     - cal_done stays high or falls ambiguously on a second calibration, and
       a held cal_start starts another run.
     - minor
     - cal_done falls when a run starts, rises at commit and returns to its
       old value on an abort. cal_start acts on its rising edge only.
     - controller testbench cases for a repeated run, an abort and a held
       cal_start

3 Review of the changes made in design
======================================

Three changes were made to the plan during design. The switch gates are
biased at 3/4 VDD with 80 um switches and an M1 of 108/0.25, the comparator
samples its inputs onto 200 fF before it fires, and the controller keeps one
flop on the free-running clock. They were reviewed by a reviewer who had no
part in them, with short ngspice runs at the worst corners, OpenSTA on the
synthesized controller and one Icarus run. No serious fault was found. The
table below gives the minor ones.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - en low for less than one clock period between two gated edges is not
       seen by the controller, so a run that the replica could not follow
       commits a wrong code.
     - minor
     - None in the logic. The port table requires en to stay low for at
       least one clock period, which a burst receiver's power-down always
       does.
     - not covered by a test, the rule is stated in the README port table
   * - 13
     - cal_start feeds the clock gate and the gated flops without a
       synchronizer, so an asynchronous edge within 0.3 to 1.6 ns of a clock
       edge can start a run with a stale step count.
     - minor
     - None in the logic. cal_start is specified as launched from a flop on
       clk.
     - the routed controller's hold and setup checks, pending
   * - 14
     - The lo_bias wake was budgeted without the coupling MIMs behind the
       gate resistors. The switch gates reach 63 % in 20 to 25 ns, twice the
       budget.
     - minor
     - Comments corrected. The wake row keeps its margin (70 ns at ss_cold).
     - wake bench (wake_time) at every corner
   * - 15
     - The enable pfet of lo_bias drops about 90 mV, so the node sits at
       0.71 VDD rather than 3/4.
     - minor
     - Comments corrected. M1 keeps at least 0.15 V above its saturation
       voltage at every corner with the LO parked.
     - gain and calibration benches at every corner
   * - 16
     - The replica tracks the main drop within 2 % at tt and the slow
       corners but misses by 2.7 to 3.7 % at the fast corners, half of it
       from the 2.9 um fingers of M1r against 2.7 um in M1.
     - minor
     - M1r is now seven of M1's 2.08 um fingers in M1's row (finding 22),
       which is M1/8 plus 7.7 %.
     - conversion_gain and gain_mismatch at every corner
   * - 17
     - A note said that the calibration decks run at the default reltol, and
       a comment gave the switch gate as 70 fF in one place and 140 fF in
       another.
     - minor
     - Note and comment corrected.
     - reading

The reviewer also noted from the calibration logs that one ff_cold mismatch
sample clips at code 31, where it would need about 33, and still lands at
194 mV. The DAC range at ff_cold is about 3.5 sigma from the 160 mV limit.

4 Review of the first release
=============================

The landed first release was read by a reviewer who had no part in it, with
the netlists, the benches and the waveforms of a clean CI run and eleven
short ngspice runs at single corners. The five serious findings below
changed the plan for the second release. The minor points of the same
review (the half-LSB trim bias, the comparator's mean offset, what the
powerdown bench's kit cells leave out, the IBIAS compliance and the LO
power tolerance in the pin table) are taken up with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The DAC range is used up. ss transistors with low R and C at -40 C
       and 1.62 V calibrate to code 31, codes 0 to 8 are never used, and the
       code spreads 3.2 to 4.1 codes sigma under mismatch. The DAC gives 93 %
       of nominal at ss_cold, because the diode's Vsd is 1.2 V and the
       units' 0.36 V.
     - serious
     - Units of 2.5/1 (2 diode, 12 base, 1 to 16 binary) at 5 uA each, the
       diode's drain behind a copy of the steering switches so that its Vsd
       matches the units', and M_ref of three of M1's fingers. The code now
       spreads about 1.3 codes sigma (doc/notes/dac-range.md).
     - dac_headroom (codes 1 to 30, ten samples at every corner); the six
       crossing runs of doc/crossings.md, two of them with IBIAS at 9 and
       11 uA
   * - 19
     - The isolation row reads the solver's floor. The symmetric schematic
       gives 125 to 145 dB, while 10 fF from one LO gate to M1's gate alone
       gives 46 dB.
     - serious
     - Isolation is judged on the extracted core. A second bench runs with
       lo_n 0.5 dB low and 5 degrees off, and a third with the LO off gives
       the floor that each figure is read against. The extracted coupling
       from the LO nets to M1's gate and rf is listed in the README.
     - lo_rf_isolation and isolation_imbalanced on the extracted core at
       every corner, isolation_floor
   * - 20
     - A clock harmonic falls on the IF: 5 x 20 MHz is 100 MHz, and the free
       clock reached the comparator's input gate during reception. 1 fF from
       the clock to if_p gave 25 uV at 100 MHz at tt.
     - serious
     - The comparator runs on the controller's gated clock cal_clk, which is
       low outside calibration (doc/notes/clock-harmonic.md).
     - the calibration and powerdown benches with the gated clock; the
       controller testbench checks that cal_clk toggles only during a run
   * - 21
     - The planned extraction would hide the core's risks. The MIMs' bottom
       plates sat on M1's gate and the switch gates, a poly strap along a
       long comb reaches kilohms, and the benches probed an inner net that a
       flat extraction renames.
     - serious
     - Bottom plates on the driven side (rf, lo_p, lo_n, ground), gate
       fingers strapped in metal at both ends, M1's gate a labelled port of
       the core.
     - core_gain on the extracted core; conversion_gain and every other
       transistor row on the extracted core
   * - 22
     - The replica leg sat outside the drawn core, though the calibration
       rests on M1r matching M1 and R_rep matching Rc. A gradient of 2 mV
       between M1 and M1r costs about 0.2 dB and random samples cannot show
       it.
     - serious
     - The replica is part of mixer_core. M1r is seven of M1's 2.08 um
       fingers in M1's row, and R_rep's four units sit in the array of the
       Rc units, common-centroid with dummies.
     - conversion_gain and gain_mismatch on the extracted core
   * - 23
     - Minor points of the first release. The trimmed drops sat 0 to 5 mV
       low because the SAR keeps the largest code below the threshold, the
       comparator's mean offset was not judged, the powerdown bench's kit
       cells carry no junction areas or wire loads, and the pin table gave
       no IBIAS compliance or LO power tolerance (switch gates at 2.0 V at
       ff).
     - minor
     - The tap is lifted by half an LSB, the mean offset has a row of its
       own, and the datasheet states what the kit cells leave out, the
       IBIAS pin voltage and the LO drive's range.
     - cal_drop; comparator_mean_offset; ibias_v of the calibration bench;
       lo_drive and gain_lo_low

5 Review of the drawn core
==========================

Before the real-number model was written, the extracted netlist of the drawn
core and a clean CI run of the second release (commit 830d976) were read by
a reviewer who had no part in the layout. The reviewer counted the devices
and sizes of the extracted netlist against the schematic, summed the
capacitance on the sensitive nodes, recomputed isolation and wake from the
saved waveforms, and reran calibrated gain at single corners from the CI
run folders, with each finger's drawn diffusion-edge distances (SA, SB)
added to the netlist for finding 24. The noise, compression, powerdown and
comparator benches, the DRC output and the whole layout script were not
read. Every finding below was measured in those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Diffusion-edge stress was not matched. M1r was a seven-finger island
       of its own between M1's two islands, without dummies, and M_ref a
       three-finger island in the DAC. With the kit's stress parameters and
       each finger's drawn SA and SB, the M1 to M1r current ratio moved by
       +8.0 % at tt and +6.7 to +10.9 % over the corners, against a 2 %
       tracking budget. The calibrated gain rose by 0.5 to 0.7 dB. The
       sign-off extraction carries no SA or SB, so no sign-off run showed it.
     - serious
     - M1, M1r and M_ref share one continuous diffusion with four vss
       dummies at each end, M1r's middle finger on the row's centre and
       M_ref beside it. Off dummies close the odd finger counts.
     - replica_stress, a project row on bench/stress.py, which gives each
       drawn finger its SA and SB and holds the M1 to M1r shift within 2 %
       at every corner; conversion_gain and dac_headroom on the extracted
       core
   * - 25
     - The extraction counted the tail diffusion twice. The switch row's
       tail dummies had both sides on one net, and Magic then emitted a
       device carrying the node's whole area, about 60 fF of junction that
       does not exist, which lowered the gain by about 0.2 dB.
     - minor
     - The switch row is one diffusion closed by off dummies (gate and far
       side on vss), which are in the schematic, so the extraction carries
       only real junctions.
     - the extracted netlist read (tail diffusion 40.0 um2, was 83.3 um2);
       model_agreement at every corner
   * - 26
     - The spec table of signoff/mixer.toml labels every row "met on the
       schematic", while each run's cells.spice holds the core extracted by
       Magic.
     - minor
     - None in the project, since the label is the sign-off command's. It
       stood in signoff/pending as a tool row until the analog level became
       the one drawn leaf; the label now reads "configured", and the row
       has left the list.
     - the datasheet names each figure's netlist from the benches' cell
       lists
   * - 27
     - The DAC's LSB is 1/(12 + code) of the current, 3.6 to 6.7 % at the
       codes in use against the 2.5 % of the budget, and the SAR keeps the
       largest code below the tap, so trimmed drops sat 0 to 1 LSB low
       (191.4 to 200.7 mV in CI).
     - minor
     - The tap is lifted by half an LSB at code 11, which centres the
       trimmed drop on 200 mV (finding 23 too).
     - cal_drop and dac_headroom
   * - 28
     - Rcp and Rcn are single units at adjacent places of the load row, so a
       gradient between them is not cancelled. This moves the IF offset and
       the LO feedthrough only.
     - minor
     - None. They are already mirror images about the row's centre, and
       with one unit each no order cancels a gradient between them.
       Splitting them would change their head resistance and break R_rep =
       4 Rc. Reversed by finding 29: the argument was wrong, and the loads
       are now split.
     - reading

6 Review of the second and third releases
=========================================

The landed third release was read by one reviewer with no part in it: the
netlists, the layout script, the extracted core, the benches, the model and
the controller, with gain and calibration runs at the five corners and
comparator trip runs at ss_cold and ff_hot. A second set of runs measured
the calibration with IBIAS at 9 and 11 uA under another mismatch draw, the
gain against IF, the isolation with 1 dB and 10 degrees of LO imbalance,
the main drop, the RF return loss and the LO feedthrough at the IF pins. A
third reviewer then read the plan for the drawn analog level against the
project and the sign-off command. The findings below are numbered on from
the table above. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The IF loads were not common-centroid. Rcp and Rcn were single
       units at neighbouring places of the load row, 7.23 um apart, and
       finding 28 kept them so on the argument that a split would break
       R_rep = 4 Rc. It does not: a unit of w = 2.85 and l = 2.25 is
       399.9 ohm, so two in parallel give 200.0 ohm a side and two in
       series give exactly 4 Rc with the same share of head resistance.
     - serious
     - Rcp and Rcn are two parallel units each and R_rep two of the same
       units in series, in one row: dummy, R_rep, Rcp, Rcn, Rcn, Rcp,
       R_rep, dummy. All three groups share the row's centre. Finding 28
       is reversed.
     - lvs and core_gain of the redrawn core; the arrangement and its
       centroid offsets, computed from the layout script, in the README
   * - 30
     - The main path's per-side drop tracked the replica's by -1.8 % at
       tt, -2.1 % at ff_cold and -3.0 % at ff_hot, against the plan's 2 %,
       and no row watched it. 3.9 % of spread is about 0.33 dB of gain.
     - minor
     - M1 is 56 fingers, so M1r's seven are exactly M1/8, and during
       calibration M2r's gate comes from a tap at 9/10 of a ten-unit
       divider instead of lo_bias, so the replica tail sits where the LO
       holds the main tail. The extracted level reads -0.89 to +0.14 %
       (doc/notes/replica-tracking.md, third attempt).
     - replica_tracking, a project row at the five corners
   * - 31
     - Once the whole analog level is the one drawn leaf, its flat
       extraction renames the core's inner nets. The stress bench counts
       fingers inside the core's subcircuit by their nets and would find
       none, lo_drive.sp took lo_bias from the sign-off's cell list, and
       the plot script refused a netlist without mixer_core.
     - serious
     - The stress bench and replica_stress move to the core's own
       configuration. lo_drive.sp includes the schematics of the pair and
       lo_bias. The plot script reads the analog level's netlist.
     - replica_stress in signoff/mixer_core.toml; make curves on a clean
       clone
   * - 32
     - The swapped_comparator fault patched circuit/mixer.sp alone and
       rebuilt nothing. With the level drawn, the copy's schematic no
       longer matches its layout, so the extraction fails and no row is
       judged: a crash, not a catch.
     - serious
     - The patch swaps the comparator's inputs in circuit/mixer.sp and
       layout/mixer.py together, and its build draws the level again.
     - the swapped_comparator fault, caught by conversion_gain
   * - 33
     - The if_load_rc_halved patch carried the single-unit load lines as
       context, so it no longer applied to split loads, and its build drew
       only the core while the mixer's runs read the level.
     - serious
     - The patch draws and netlists the four load units at the former
       200 ohm width, which halves Rc with LVS still matching, and its
       build draws both the core and the level.
     - the if_load_rc_halved fault, caught by model_gain
   * - 34
     - The comparator's trip and offset rows ran on its schematic, so only
       cal_drop would see the drawn comparator, and a layout offset of
       about 33 mV would pass every row.
     - serious
     - A trip bench drives the extracted level through its pins: the
       calibrated code is held, cal_en raised, VREF swept so the tap moves
       15 mV either side of its level, and cmp read against rep and tap at
       each firing. The schematic comparator benches are gone.
     - comparator_trip at the five corners, comparator_offset and
       comparator_mean_offset with ten samples at tt, all on the extracted
       level
   * - 35
     - The plan for the drawn level cited its review before the review was
       written, its finding numbers clashed with this table, and it gave
       M1r as M1/8 plus 7.4 % where 7 of 52 fingers give 7.7 %.
     - minor
     - The findings are numbered on from 28 here, and the figure is 7.7 %
       throughout.
     - reading
   * - 36
     - The first CI run on the drawn level left the stretch row
       noise_figure unmeasured at every corner. The noise estimate runs
       on the level's schematics, which its decks included after the run's
       netlist; ngspice keeps the first of two subcircuits named mixer, so
       the extracted level stood, and the probes of the switch gates found
       no node. The sign-off prints a stretch row that gives no value as a
       note, so the run still passed.
     - minor
     - The schematics of the level are included ahead of the run's
       netlist, which the sign-off requires a bench to read.
     - a test of the deck's include order; noise_figure measured at the
       five corners in the next CI run

7 Review of the drawn analog level
==================================

The landed drawn level was read by one reviewer with no part in it: the
netlists, both layout scripts, the extracted level, the benches and the
faults, with gain, tracking, calibration and comparator runs on the
extracted level at single corners and at four supply crossings. A second
set of runs measured the comparator with 40 mismatch samples, the gain and
calibration at four crossings, the gain at the band edges and the two-tone
at two corners. A fourth reviewer then read the plan for the calibration's
accuracy on layout against the project. The findings below are numbered on
from the table above. Findings 41, 43 and 44 concern the matched RF port,
which is not built yet, and are not listed here. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The comparator's two references straddled the core's supply
       current. The core's only vdd feed was one met5 line 1.6 um wide and
       about 105 um long with one via4 cut at each end, and the divider's
       top unit landed on it upstream of the core. About 3.9 ohm carried
       about 2.5 mA during calibration, so the tap and R_rep's head
       differed by about 9.5 mV (calculated), more than the 8 mV comparator
       budget. The capacitance-only extraction cannot see it, so no row
       did.
     - serious
     - The divider's top unit and its C_k are referenced to R_rep's supply
       head by a sense line that meets vdd there alone and carries only
       the divider's 10 uA. The core is fed by two met4 straps onto both
       ends of the load bus, from a 20 um met5 strap and a met5 band over
       the core, with via arrays. The remaining difference is 0.385 mV,
       counted from the scripts' squares and cuts (doc/notes/reference-sensing.md).
     - make resistance (layout/mixer.py --resistance); replica_tracking
       and cal_drop on the redrawn level
   * - 38
     - R_rep's two units were joined by a met2 line 0.4 um wide and 36 um
       long, about 12 ohm with its vias (calculated), 1.5 % of 800 ohm,
       while the Rc units left by short wide stubs. With 12 ohm inserted
       at the joint of an extracted netlist, tracking read -2.55 % at
       ff_hot against -0.89 %.
     - moderate
     - The load row is dummy, Rcp, Rcn, R_rep, R_rep, Rcn, Rcp, dummy, so
       R_rep's units stand side by side and every group keeps its centroid
       on the row's centre. They are joined by a met1 bridge of 0.44 ohm
       with no via (0.055 % of 800 ohm, counted).
     - make resistance; layout/mixer_core.py --centroids and its test;
       lvs and core_gain of the redrawn core
   * - 39
     - The datasheet allows the LO from -3 to 0 dBm a port, but
       replica_tracking was judged at 0 dBm alone. At -3 dBm it read
       -2.13 % at tt, -2.55 % at ff_cold and -2.30 % at ff_hot, because
       the 9/10 VDD gate tap of M2r copied the tail lift of a 0 dBm LO.
     - moderate
     - The tap moves to 6.5/7.5 of a nine-unit string (about 0.86 VDD),
       midway between the tail lifts of the two LO levels
       (doc/notes/replica-tracking.md). A project row holds tracking at
       -3 dBm.
     - replica_tracking at the five corners; replica_tracking_lo_low at
       tt, ff_cold and ff_hot
   * - 40
     - The two-tone bench ran at the code pins' default 16, so the stretch
       row iip3 was judged on a part that was not trimmed. At the
       calibrated codes IIP3 is 0.5 to 1.0 dB lower.
     - minor
     - The two-tone bench calibrates first, like the gain benches, and the
       recorded sweep prints the code that it ran at.
     - iip3 at the calibrated code
   * - 42
     - A replica joint under 1 ohm needs more cuts or a wider strap, and
       those are the lines that the layout_load_unit fault carried as
       context, so the fault would stop applying and CI would fail.
     - serious
     - The 1 ohm includes the vias, and the patch is rewritten with the
       new row. It bridges Rcn's unit at place 3 onto R_rep's joint and
       still fails lvs.
     - the layout_load_unit fault, caught by lvs of the drawn core
   * - 45
     - The datasheet bounded device voltage with en high, though an LO kept
       in power-down puts over VDD across M2 and M3, and omitted IBIAS line
       capacitance from the wake.
     - minor
     - Datasheet sections 4.1 and 4.2 state both.
     - none
