.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

==================================
puktunedfilter design review table
==================================

1. Findings on the plan
=======================

The plan was read against the specification before design work, in passes
that worked concrete cases through headroom, range, stability, start-up and
budgets. Each finding below is given with its failing case, its severity, the
fix taken into the design and the test, bench row or run that covers it.
Rows are the sign-off rows of signoff/puktunedfilter.toml and its limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The master driven with the full 200 mV reference works at large
       signal, so the loop sets its Gm (about 0.87 of small-signal gm) to
       1/R and the slaves' small-signal gm runs 12% to 15% high, moving with
       mobility over temperature.
     - Blocks the cutoff row
     - A divider gives the master k Vref (k = 0.268, about 54 mV, then;
       k = 0.256 and 51 mV since section 5.3), and R is scaled to 1/(k gm).
     - Row cutoff_after_trim at -20, 27 and 85 C. The run ``make
       review-drive`` (bench ota_drive at three temperatures) compares the
       master's Gm at its drive with a slave's small-signal gm. Its figures
       are in section 3.
   * - DR2
     - res_high_po moves the cutoff -3.2% from 27 C to 85 C, and the budget
       lacked the Q terms. The worked total at ff_hot was -7.7% to -10.7%.
     - Blocks the cutoff row
     - The divider's outer legs are p-diffusion and its middle leg
       res_high_po, so k R is flat over temperature.
     - Row cutoff_after_trim over its supply and temperature grid. The trim
       bench prints f90_mhz and q beside f3db_mhz.
   * - DR3
     - Three 2 x 500 kohm sense networks on node 1 load it with 6 uS per
       side, which gives Q = 0.684 and a -3 dB frequency 3% to 4% low after
       the trim centres the -90 deg point.
     - Blocks the cutoff row
     - 1 Mohm of res_high_po per side, C2 near 7 pF, and C1/C2 set with the
       measured loading in 0.2 pF units (now 6 and 15 a side, with
       gate-oxide capacitors in C2, finding L1). Q after trim on the
       extracted core is 0.700 at tt, 0.701 at ss_cold and 0.699 at ff_hot
       (make plots).
     - Trim bench figures f3db_mhz, f90_mhz and q at every corner, and the
       cmfb bench on node 1 and node 2.
   * - DR4
     - A plain input pair gives HD3 near -37 dBc at tt and -33 dBc cold at
       low capacitance, and the corner list had no fast cold corner.
     - Blocks the hd3 row
     - Linearised input (the MOS form of the 1:4/4:1 doublet), a single-OTA
       target of -45 dBc, and the ff_cold corner.
     - Row hd3 at all five corners.
   * - DR5
     - The lvt input Vgs was taken as 0.6 V, but the pair's current and body
       effect give about 0.75 V at ss and -20 C, which put the input floor at
       0.95 V.
     - Blocks at vcm = 0.95 V
     - Overdrives of 0.15 V at tt, input pairs in an isolated p-well with the
       bulk at the common source, and 50 mV of Vds - Vdsat on every device.
     - Row headroom_margin (bench headroom) at every corner, after trim,
       vcm 0.95 V and 1.05 V, output at rest and at +-75 mV.
   * - DR6
     - The first trim reached only 0.732 of the mid-code R at code 31 and
       the search reported success while pinned at code 31.
     - Costs margin, blocks at the slow corner
     - Code 0 at 1.58 and code 31 at 0.66 of the reset-code R, and a search
       that fails when it ends at code 0 or 31 on the wrong side.
     - Rows trim_span_down and trim_span_up, the mismatch trim rows at
       ss_cold, and the pytest cases test_table_that_never_crosses_fails and
       test_pinned_at_top_code_fails in tests/test_trim.py.
   * - DR7
     - An nfet input pair over pfet_01v8 mirror loads accepts at most about
       0.86 V of input common mode at ss, -20 C and 1.62 V, below vcm.
     - Blocks the loop
     - pfet_01v8_lvt mirror loads.
     - The run ``make review-erramp`` (bench erramp_cm at ss_cold, input
       common mode 0.8 V to 1.2 V), with figures in section 3, and the rows
       tuning_startup and tuning_loop_pm at ss_cold.
   * - DR8
     - The erramp offset weight, the noise estimate and the CI time were
       misstated in the first plan.
     - Minor
     - Offset weight Vos/Vref, noise 9 F kT/C2 with C2 near 6 pF, and one
       ngspice session a trim search.
     - Rows output_noise and tuning_loop_pm, and the CI time in the README.

2. Findings of the second review
================================

A second reading of the plan raised three more cases. Each was simulated at
one corner first, and is kept as a row of the project's own where it held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - k mixes p-diffusion and res_high_po, which the kit's corners move
       together. Moved apart by 15%, k moves by about 10% and the trim range
       is used up.
     - Blocks the cutoff row at the res-low end
     - The trim span widened to -33.6% and +57.8% with the typical corner
       near the reset code (section 5, trim-range budget). A sixth bit is
       not possible, because its search would take seven measurements, and
       n-diffusion legs at their flat-TC k of 0.43 need no less range,
       because the kit's n-diffusion corners move less than res_high_po.
     - Row divider_spread_cutoff (bench divider, p-diffusion legs at 0.85
       and 1.15 of their corner value, ss_cold and ff_hot), on the extracted
       core.
   * - R2
     - With the references late, the error amplifier's offset may drive
       vctl to vdd, where the master's effective gm might stop rising and
       the loop could latch.
     - Blocks the tuning loop if it holds
     - Not held. From vctl = vdd, and with the references arriving 5 us
       after the supply, the loop settles at every corner run. The DC
       equations do have a solution with vctl near 1.5 V and every common
       mode high, but a transient from that whole state returns to the tuned
       state, so it is not stable. The trim bench steers its operating points
       away from it and fails on one that lands there. A vctl clamp is not
       fitted.
     - Rows tuning_startup_from_vdd and tuning_startup_late_references
       (bench startup, vctl released from vdd, and references arriving 5 us
       after the supply) at every corner.
   * - R3
     - Breaking one CMFB loop of node 1 with the two others closed measures
       T/(1 + 2T), which may never cross unity and hides a poor margin.
     - Hides a cmfb_pm miss
     - The cmfb bench joins the three sense taps and the three amplifier
       inputs of node 1 and breaks them together. A missing unity crossing
       fails the run. The case held: one loop of node 1 broken alone reads
       -6.2 dB at DC at ff_hot and never crosses unity.
     - Row cmfb_pm (bench cmfb: node 1 with all three loops broken, node 2,
       and the master's ota5 with its own loads).

3. Runs outside the sign-off rows
=================================

The two runs below are make targets. Their figures were recorded from one
run each, on the schematic (neither bench uses the core).

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Run
     - Corner
     - Figures
   * - make review-drive
     - tt at -20, 27 and 85 C
     - Master Gm at its 52 mV to 55 mV drive against a slave's small-signal
       gm: +0.29% at -20 C, -0.21% at 27 C, -0.41% at 85 C (signoff sim
       ota_drive --corner tt --at temp=-20,27,85), so 0.70 points of drift
       over temperature.
   * - make review-erramp
     - ss_cold
     - Input common mode 0.8 V to 1.2 V: least gain 73.7 dB, largest
       offset 1.48 mV, at 0.9 V (signoff sim erramp_cm --corner ss_cold).
       The other points read 0.64 mV to 0.83 mV. The offset is systematic,
       because the output stage runs at a lower current density than the
       mirror loads, and the trim absorbs it.

4. Findings on corners, mismatch and the drawn core
===================================================

A review of the whole filter after its first sign-off worked mismatch
samples of a second seed draw, the crossings of the specification's ranges
and the drawn core. The table gives each finding with its failing case,
severity, fix and the run that covers it. The figures behind them are in
section 5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Eight samples of a second draw (trim at ss_cold and ff_hot, 1.62 V,
       -20 C) missed the cutoff row on four of sixteen points, with gain up
       to +0.69 dB and Q from 0.656 to 0.678. The gm of the slaves spread
       by 3.3% (gain) and 3.0% (Q) sigma, and the master's error by 9.9% of
       gm sigma.
     - Blocks the cutoff and gain rows over mismatch
     - Doublet units of 12/2.5 (6.25 times the area), C1 retuned, and an
       error amplifier with one tail and each input split 1:3 in place of
       split tails and degeneration (offset 10.0 mV to 2.18 mV sigma).
       Section 5.1.
     - Rows trim_mismatch_cutoff, trim_mismatch_gain and trim_measurements
       (three seeds, in CI) and the run ``make mismatch`` (30 samples of
       seed 7 at ss_cold and ff_hot), section 5.2.
   * - M2
     - The doublet resize cut C1, and cmfb_pm fell to 44.5 deg at ff_hot.
     - Blocks cmfb_pm
     - 0.3 pF of MIM from each sense tap to vss, a lag network that keeps
       the dc loop gain.
     - Row cmfb_pm at every corner.
   * - R1
     - See section 2. With the core extracted the untrimmed cutoff falls
       7% to 8%, which uses three more codes at the slow end.
     - Blocks the cutoff row at the slow end
     - The wider span of section 2.
     - Row divider_spread_cutoff on the extracted core, and the trim-range
       budget of section 5.3.
   * - R2
     - The trim-range budget of section 5.3, with the legs 15% apart and
       three sigma of mismatch, was short by about 5% of G at the slow end
       and 3% at the fast end. The largest mismatch term was the master's
       own error, 2.75 mV sigma of its 53 mV drive, most of it from its top
       sources.
     - Limits the trim at the corners' ends
     - The master's transconductor (ota_master) with each side's top
       sources stacked on four times the gate area (1.52 mV), and the
       divider's k from 0.268 to 0.256, which puts the typical corner at
       the reset code and centres the range. Sections 5.1 and 5.3.
     - tests/test_master_replica.py; the run ``make mismatch`` and the seed
       41 draw (section 5.2); row divider_spread_cutoff; benches loop, cmfb
       and ota_drive at every corner in CI.
   * - M3
     - On the final design every one of 60 mismatch samples meets the
       cutoff row, but the spread, read as Gaussian, reaches -6.5%
       (ss_cold) and -7.2% (ff_hot) at three sigma against -6%.
     - Yield over mismatch not shown at three sigma
     - None yet. The terms are the slaves' Q spread (the doublet's
       matching), the code step and the cold drift; listed in
       signoff/pending as cutoff_mismatch_3sigma.
     - The run ``make mismatch`` (section 5.2).
   * - X1
     - The corners had not been run at the crossings of the ranges (slow
       and cold, fast and hot at low supply, passives against transistors).
     - Unknown until run; on the final design, row headroom_margin missed
       at fast and hot on the lowest supply (43.9 mV)
     - The vbpc diode of the bias at 6.2 um (58.0 mV there), and that
       crossing (ff_hot_lowvdd) is now a corner of the sign-off
       configuration, so CI holds every row at it (section 5.4).
     - The run ``make crossings`` (review/crossings.toml, which adds the
       other crossing corners to the sign-off configuration outside CI),
       and every row at corner ff_hot_lowvdd in CI.
   * - H1
     - HD3 read -85.9 dBc at tt and -47.0 dBc at ss_hot, so the doublet's
       third-order term passes through zero near the typical corner, and
       the typical figure says nothing of the margin.
     - Hides the true worst case
     - None to the design. HD3 against output level shows the null and the
       worst corner (section 5.5).
     - The run ``make hd3-levels`` (tt and ss_hot, 150 mV to 300 mV peak
       differential) and row hd3 at every corner on the extracted core.
   * - N1
     - The output noise row had 5% of margin at ss_hot, and whether the
       res_high_po sense resistors make their thermal noise in ngspice was
       not shown.
     - Could hide a noise miss
     - None to the design. The contributors are listed (section 5.6).
     - The run ``make noise-contributors`` and row output_noise at tt and
       ss_hot on the extracted core.
   * - O1
     - The loop and cmfb benches printed "Dynamic gmin stepping failed" at
       every corner and took their AC analysis around whatever point the
       solver found.
     - Could report a margin of the wrong state
     - Nodesets, gminsteps=0 and windows on vctl (0.5 V to 1.0 V) and on
       the master's output common mode (50 mV). A point outside them, an ac
       analysis that leaves the checked point by 5 mV on vctl, or a loop gain
       of the wrong sign at dc gives no figure.
     - Rows tuning_loop_pm and cmfb_pm at every corner (section 5.7).
   * - L1
     - The drawn core's wiring adds capacitance to node 1 that the 30 fF
       estimate left out. On the extracted core Q rose to 0.74 at ff_hot
       and the cutoff after trim to 10.78 MHz.
     - Blocks the cutoff row on the extracted core
     - C1 of 6 units a side, and three gate-oxide capacitors on each output
       in place of 14 MIM units of C2, so that the MIM corner no longer moves
       Q (the doublets' gate capacitance is near half of C1).
     - Rows cutoff_after_trim, trim_mismatch_cutoff and extraction_shift on
       the extracted core, and row core_q of signoff/core.toml.
   * - B1
     - The loop and cmfb decks copy the top cell's, master's and core's
       wiring by hand, and the cmfb copy of the master's middle leg was
       stale (l = 38.6 against 42.7).
     - Benches measure another circuit
     - The copy brought in step, and a test that fails when a copied
       element differs from its cell.
     - tests/test_bench_wiring.py.

5. Records
==========

5.1 Mismatch contributors
-------------------------

The kit's mismatch is a threshold shift of sigma Avt/sqrt(W L) on every
transistor, with terms on res_high_po and MIM as well. Each device group
below was given mismatch alone, every other device a subcircuit mult of 1e6,
which scales only the mismatch term. With every device so marked, the
operating point matched a run with MC_MM_SWITCH=0 to 0.01% (vctl 0.70981 V
against 0.70980 V). Figures are sigma over seeds 1 to 20 at ss, -20 C,
1.62 V and code 13, from a small-signal sweep of the whole schematic filter
with one clean replica transconductor on the same bias lines for the
master's error. The master's error is the gm shift that the loop sets,
given in mV of the 54 mV drive. These runs are scratch decks, not benches,
and they were run before the layout.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Group
     - Gain before (%)
     - Q before (%)
     - Master before (mV)
     - Gain after (%)
     - Q after (%)
     - Master after (mV)
   * - Doublet pair a
     - 1.93
     - 1.99
     - 2.45
     - 0.79
     - 0.85
     - 0.98
   * - Doublet pair b
     - 3.31
     - 1.72
     - 0.62
     - 1.34
     - 0.74
     - 0.25
   * - Tails
     - 0.49
     - 0.34
     - 1.01
     - 0.50
     - 0.35
     - 0.99
   * - Top sources
     - 0.04
     - 0.07
     - 2.43
     - 0.04
     - 0.14
     - 2.37
   * - Sinks
     - 0.01
     - 0.04
     - 1.51
     - 0.01
     - 0.09
     - 1.48
   * - Error amplifier
     - 0.01
     - 0.07
     - 2.95
     - 0.01
     - 0.16
     - 0.56
   * - p-cascodes, n-cascodes, CMFB amplifier, bias mirrors, trim
       switches, res_high_po, MIM (each)
     - 0.11 or less
     - 0.15 or less
     - 0.13 or less
     -
     -
     -
   * - Every device
     - 3.25
     - 2.99
     - 5.85
     - 1.32
     - 1.28
     - 3.18

"After" is the 12/2.5 doublet with the new error amplifier. The error
amplifier's own input offset (200 seeds, ss, -20 C) fell from 10.01 mV to
2.18 mV sigma: its tails from 6.30 mV to 0.02 mV, its mirror loads from
7.79 mV to 1.29 mV and its inputs from 2.55 mV to 1.72 mV. Each mV of it
moves gm by 0.54%. The master's remaining error comes mostly from the
transconductor's top sources, sinks and tails, which the trim absorbs. Note
that adding or removing an instance shifts the kit's random sequence, so the
every-device figures of two candidates differ by more than their groups
predict, and 20 seeds leave about 16% of uncertainty on each sigma.

The error amplifier's instances changed as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Instance
     - Before
     - After
     - Reason
   * - xtail_n, xtail_p
     - two 2/2 units, one a side
     - xtail, one 2/2 unit
     - tail mismatch moves only the common mode
   * - xdegen
     - res_high_po, 57 kohm
     - removed
     - its drop turned tail mismatch into offset
   * - xin_n, xin_p
     - 10/1, nf = 2
     - 20/1, nf = 4
     - matching of the devices that feed the mirror
   * - xdump_n, xdump_p
     -
     - 60/1, nf = 12, drain to vdd
     - Gm near 25 uS by current division
   * - xload_n, xload_p
     - pfet_01v8_lvt 40/2
     - 3.5/3.5
     - low gm at 1.25 uA
   * - xnull
     - l = 36 (17 kohm)
     - l = 48 (23 kohm)
     - phase at the loop's crossing

The master's own error was cut once more after the layout, since the
trim-range budget (section 5.3) did not close with it. A scratch op deck held
one master transconductor at the tuned vctl of ss_cold (0.74 V, -20 C,
1.62 V) with its inputs 53 mV apart and its outputs held at vcm, and read
its output current over 40 seeds with one device group's mismatch at a time
(the same mult marking as above, bias devices marked too). The error is the
shift of that current, in mV of the drive.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - Slaves' cell (mV)
     - Stacked top sources (mV)
     - Stacked top sources and sinks (mV)
   * - Top sources
     - 2.25
     - 1.03
     - 1.01
   * - Fixed sinks
     - 0.69
     -
     - 0.34
   * - cmfb sinks and diode
     - 0.73
     -
     - 0.41
   * - Tails
     - 0.75
     -
     -
   * - Doublet pair a
     - 0.63
     -
     -
   * - Every device
     - 2.75
     - 1.52
     - 1.44

The master now has a transconductor of its own, ota_master
(spice/ota_master.spice): the slaves' cell with each side's nine 18/1 top
sources drawn as one stack of two 337.5/1 devices, four times the gate area
at the slaves' length, so that they take the slaves' current from the same
bias line. Longer devices at the same W/L (36/2) carried 27% less current
there, since the kit's threshold depends on L, and stacked sinks followed the
corner near their triode edge, so the sinks stay the slaves' own. The
doublet, tails, cascodes, sinks and common-mode loop are the slaves'
devices, which tests/test_master_replica.py checks. At tt the master's
output common mode sits 1.5 mV from vcm, the loop margin is 71.5 deg and
the cmfb margin 64.9 deg (benches loop and cmfb at tt, schematic).

5.2 Mismatch table
------------------

``make mismatch`` runs the trim bench with 30 samples of seed 7 (samples
70001 to 70030) at ss_cold and ff_hot, 1.62 V and -20 C, and writes the
mismatch record at the end of this section from its run folders. The search
runs at 27 C and 1.8 V, as production does, and the figures are read at
-20 C and 1.62 V, after trim.

The record below was started at commit 9ca0ba2 and written at 1ccbbfc,
whose circuits are the same: every block drawn and extracted (the core with
the banks of the 5 MHz mode, the master with its stacked top sources, the
error amplifier and the bias), and the divider of thick-oxide p-diffusion
with res_high_po at k = 0.256 (section 9.1). It is the same draw as the
records before it, so the change shows sample by sample.

All 60 samples meet the cutoff, gain and measurement rows: 9.512 MHz to
10.123 MHz at ss_cold and 9.471 MHz to 10.213 MHz at ff_hot, gain -0.42 dB
to +0.29 dB, five measurements each. The cutoff error is -1.39% mean and
1.51% sigma at ss_cold and -0.74% and 1.95% at ff_hot. The divider's new
temperature coefficient took most of the cold mean out; the spread is the
code step (up to half of 3.4% of G at the fast end) and the slaves' Q,
which moves the -3 dB point against the -90 deg point that the trim sets.
Read as Gaussian, three sigma reaches -5.9% at ss_cold, inside the row's
-6%, and -6.6% at ff_hot, outside it. The next cut is the slaves' Q, that
is the doublet's matching, which the next larger unit would halve at four
times the doublet area in the drawn core. The 5 MHz mode, read on the same
code, meets 4.7 MHz to 5.3 MHz on all 60 samples (4.718 MHz to 5.064 MHz),
with -1.27% mean and 1.34% sigma at ss_cold and -1.38% and 1.84% at ff_hot,
so -5.3% and -6.9% at three sigma. ff_hot stays in signoff/pending
(cutoff_mismatch_3sigma) in both modes. The same draw reads the output
offset from 0.6 mV to 9.12 mV, none above row output_offset's 10 mV, with a
signed sigma of 4.24 mV and 4.37 mV, so about 13 mV at three sigma
(output_offset_3sigma in signoff/pending; its sources were not split), and
the supply rejection from 30.6 dB to 56.8 dB, with 27 of 60 below 40 dB.

The record at commit 665b46f (circuits of a8f95b0: the extracted core with
the banks, the master, error amplifier and bias as schematics, the divider
of rpdiff at k = 0.256) read 9.458 MHz to 10.060 MHz at ss_cold and 9.576
MHz to 10.219 MHz at ff_hot, -2.31% mean and 1.59% sigma at ss_cold and
-1.61% and 1.98% at ff_hot (-7.1% and -7.6% at three sigma), the 5 MHz mode
-6.4% and -7.8% at three sigma, the offset up to 9.95 mV with a sigma of
4.4 mV and 4.6 mV, and the rejection from 31.2 dB.

The record before the banks, at commit c9a2e74, read 9.452 MHz to 10.091
MHz at ss_cold and 9.443 MHz to 10.136 MHz at ff_hot (-1.98% and -1.94%
mean, 1.61% and 1.92% sigma), the offset up to 12.04 mV with 4 samples
above 10 mV, and the rejection from 28.0 dB.

The earlier record at commit a699433 (vbpc diode at 6.2 um, no power-down
switches) read 9.579 MHz to 10.207 MHz at ss_cold and 9.453 MHz to 10.112
MHz at ff_hot, -1.69% mean and 1.60% sigma at ss_cold and -1.94% and 1.75%
at ff_hot, so -6.5% and -7.2% at three sigma.

A fresh draw on the design of commit a699433 (seed 41, eight samples a corner,
``signoff sim signoff/puktunedfilter.toml trim --corner ss_cold,ff_hot --at
vdd=1.62 --at temp=-20 --samples 8 --seed 41 -j 8``) met 16 of 16 points:
9.598 MHz to 9.914 MHz at ss_cold and 9.510 MHz to 10.068 MHz at ff_hot, Q
0.689 to 0.713, gain -0.16 dB to +0.21 dB, codes 15 to 22 and 3 to 8.

Two earlier states of the design were run the same way. On the schematic at
commit 9af2f64 (doublet resize, C1 of 7.5 MIM units and C2 of 29, new error
amplifier), 58 of 60 met, with two ff_hot misses on the high side (70021 at
10.662 MHz with Q 0.745, and 70025 at 10.612 MHz with Q 0.748); their cause,
Q 4% higher at ff than at ss, the gate-oxide share of C2 removed (finding
L1), and seed 41 met 15 of 16 there. On the extracted core with ota_master
but the divider still at k = 0.268, 59 of 60 met: ff_hot sample 70007 read
9.384 MHz, its -90 deg point 2.7% low from the cold drift and the code step
and its Q of 0.686 another 3.6%; codes 19 to 24 and 6 to 9, the typical
corner at code 15, and seed 41 met 16 of 16. Moving k to 0.256 put the
typical corner back at the reset code and centred the range (section 5.3).
With k at 0.256 and the vbpc diode still at 5.5 um, 60 of 60 met (9.460 MHz
least) with the same codes as the table.

.. include:: generated/mismatch_samples.rst

5.3 Trim-range budget
---------------------

The loop sets gm = 1/(k R), and the trim conductance is G = G0 + code dG
with G0 about 22.5 dG, so G(code)/G(13) = (22.5 + code)/35.5. Code 31 gives
+50.7% of G and code 0 gives -36.6% (bench rtrim: span -33.6% and +57.8% of
R). The table gives each term as the share of G(13) that it asks for at the
slow end (ss_cold) and at the fast end (ff_hot), from the codes found on the
extracted core after trim unless the source says otherwise. The mismatch
term is three sigma of the code over mismatch, scaled from the corner's
nominal code to the end's code, since the error is a share of gm.

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - Term
     - Source
     - Slow end
     - Fast end
   * - res_high_po corner spread (370 and 277 ohm/sq against 325)
     - kit
     - +13.8%
     - -14.8%
   * - MIM corner spread (2.23 and 1.78 fF/um2 against 2.0)
     - kit
     - +11.5%
     - -11.0%
   * - Extraction shift of the untrimmed cutoff (-5.6% to -6.0%)
     - bench extraction, section 5.8
     - about +6%
     - about +6%
   * - R, MIM, transistors and extraction together: codes 20 and 7
     - bench trim, extracted core (make mismatch, nominal runs)
     - +19.7%
     - -16.9%
   * - p-diffusion legs 15% apart from res_high_po: codes 25 (legs 0.85)
       and 4 (legs 1.15)
     - bench divider, extracted core
     - +33.8%
     - -25.4%
   * - Code over mismatch, sigma: 1.55 at code 20 and 1.14 at code 7 (seed
       7, 30 samples); 1.74 and 1.27 pooled with seed 41 (38 samples)
     - make mismatch and the seed 41 draw, section 5.2
     - 3.6% of G (4.1% pooled)
     - 3.9% of G (4.3% pooled)
   * - Needed with the legs and 3 sigma of mismatch: codes 30.2 and 0.9
       (30.8 and 0.6 pooled)
     -
     - +48.5% (+50.1% pooled)
     - -34.0% (-35.0% pooled)
   * - Available at code 31 and code 0
     - rtrim
     - +50.7%
     - -36.6%
   * - Left in hand
     -
     - 2.2% (0.6% pooled)
     - 2.6% (1.6% pooled)

The budget closes at both ends, with the legs 15% apart and three sigma of
mismatch on top. Two changes closed it. The master's own error was the
largest mismatch term; its top sources are now stacked on four times the
gate area (ota_master, section 5.1). The code's sigma went from 2.35 at
ss_cold and 1.68 at ff_hot (30 samples on the schematic design of commit
9af2f64) to 1.55 and 1.14 (30 samples on the extracted core with
ota_master); no 30-sample run was made on the extracted core without it. That left the range off centre: the typical corner trimmed to code 15
and the slow end ran short by 1.2 codes with 1.9 codes spare at the fast
end. The divider's res_high_po leg went from 42.7 um to 40.0 um, k from
0.268 to 0.256 (bench ota_drive at tt), which scales every code's G by
0.955, puts the typical corner at the reset code 13 again and shares the
margin between the ends. The master's drive falls from 53.3 mV to 50.8 mV,
which raises its error by 5% of itself. Row divider_spread_cutoff stays met
at both corners (codes 25, 16, 10 and 4).

Before these changes the budget was short by about 5% of G at the slow end
and 3% at the fast end (legs codes 27 and 5, mismatch sigma 5.4% and 6.0% of
G from the schematic design of section 5.2). The cures weighed then were
these. A sixth bit is not possible, because its search takes seven
measurements and row trim_measurements allows six. n-diffusion legs at their
flat-TC k of 0.43 lower the leg share from 0.73 to 0.57, but the kit's
n-diffusion corners move only +-10% against res_high_po's +13.8% and
-14.8%, so the total range needed stays within 0.5%, and a trial at 87 mV
of drive drifted 2.9 points over temperature against 0.7 now (scratch copy,
bench ota_drive at tt). A smaller step at the fine end needs weights that
are not binary, which the search does not handle. The span was widened
first (section 2, R1), then the master's error cut and k re-centred.

5.4 Crossings
-------------

Each bench must meet its rows at its own worst supply and temperature, so
the crossing runs take every combination that the specification's ranges
allow. review/crossings.toml includes signoff/puktunedfilter.toml and adds one
corner for each process and passive pair: ss_rclow and ss_rchigh (ss devices
with res and cap low or high) and ff_rclow and ff_rchigh (ff devices with
res and cap low or high). ``make crossings`` runs cmfb, loop, startup, rtrim,
erramp_cm, headroom, hd3, trim, divider, pd and wakeup at each pair, at
1.62 V and 1.98 V and at -20 C and 85 C, given with --at, so 16 points a
bench, with one run folder a point under build/crossings. It then writes the
crossings record below from the run folders. Typical devices and typical
passives lie between the pairs and are not run. The whole grid took 46
minutes with JOBS=8 on this 8-core machine, with other runs sharing it.

The earlier run held the ff devices at 1.98 V only. That left out ff devices
with res and cap high at 1.62 V and 85 C, where row headroom_margin read
38.9 mV against 50 mV (``make crossings CROSSINGS_BENCHES='rtrim headroom'
CROSSINGS_CORNERS=ff_rchigh CROSSINGS_SUPPLIES=1.62`` at commit 6c563e0,
which reads 84.6 mV at -20 C). The vbpc diode was mended (section 7.3) and
the point became the sign-off corner ff_rchigh_hot_lowvdd.

The record below was made with ``make crossings JOBS=8`` on the design of
commit db56bae (extracted core, ota_master, k = 0.256, vbpc diode of
7.0 um, power-down switches in the bias and the error amplifier), with the
record's own files the only local changes. Figures are after trim for trim,
hd3, headroom and divider, and each row that has mismatch samples gives
the least and most of CI's three samples at the point.

.. include:: generated/crossings.rst

Every block works at every point, and every row holds there but two.
pd_wakeup reads its window's end (25 us) wherever the output common mode
settles more than 10 mV from vcm: at every ss point at -20 C and at 1.62 V,
and at ff with res and cap high at 1.98 V and 85 C (section 7.1).
supply_rejection reads 33.9 dB least on the samples (section 7.2).
Both stay in signoff/pending. The stretch row cutoff_after_trim_stretch,
which read 9.575 MHz at ss, res and cap low, 1.62 V and -20 C in the
earlier run (commit a699433), is met at every point now (9.901 MHz there,
10.194 MHz worst, at ff, res and cap low, 1.98 V, 85 C); the earlier miss
came from the code step at code 6 and the cold drift, and the pending row
that listed it is removed. headroom_margin reads 53.0 mV at its worst
point, ff with res and cap high at 1.62 V and 85 C.

The first run on the final design, with the vbpc diode of the bias still at
5.5 um, found row headroom_margin at 43.9 mV at ff_hot_lowvdd: the
transconductors' p-cascodes lose Vds at fast, hot and low supply while the
output swings to 1.125 V. The diode at 6.2 um moves about 11 mV from each
top source to its p-cascode, which gives 58.0 mV there and 63.8 mV at
ss_hot, the least of the five locked corners (headroom bench at each corner
and at ff_hot_lowvdd, from a scratch copy that prints every device). A
trial at 7 um gave the p-cascodes 71.0 mV but left the top sources 53.1 mV
at ss_hot. Since a row missed at that crossing, ff_hot_lowvdd became a
corner of the sign-off configuration, where CI holds every row at it; the
function bench reads 22.5 dB there (``signoff sim review/crossings.toml
function --corner ff_hot_lowvdd``, before the move into the sign-off).
The same first run flagged the stacked top sources' source-side devices,
which work in triode by design; the headroom bench now leaves out exactly
those two and judges each stack on its drain-side device.

Before the layout the crossings were recorded on the schematic at commit
8099a66 (before the doublet resize, the error amplifier change, the wider
trim span and the layout). There every row held but divider_spread_cutoff
with the legs at 0.85, whose search ended at code 31 at ss_cold,
ff_rchigh_cold and ff_rchigh_hot; the wider span and k = 0.256 mended it
(codes 25 and 16 at all three now).

5.5 HD3 against output level
----------------------------

The hd3 bench takes its peak differential output from the parameter
peak_mv, 150 mV (300 mVpp, the row's level) unless given. The table gives
``make hd3-levels`` (``signoff sim signoff/puktunedfilter.toml hd3 --corner
tt,ss_hot --at peak_mv=150,200,250,300``) on the extracted core, after
trim.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner (trim code)
     - 150 mV
     - 200 mV
     - 250 mV
     - 300 mV
   * - tt (14)
     - -57.5 dBc
     - -50.4 dBc
     - -39.8 dBc
     - -28.7 dBc
   * - ss_hot (21)
     - -46.2 dBc
     - -44.9 dBc
     - -43.2 dBc
     - -39.1 dBc

At ss_hot HD3 grows slowly with level and the row's figure is the true worst
at 150 mV. At tt the third-order term is near its null at the row's level
(-85.9 dBc on the schematic before the doublet resize, -57.5 dBc now), and
HD3 rises by 29 dB for 6 dB more output, so the folded cascode's sinks run
short of current there and the tt figure says nothing of margin. The row
holds at 150 mV with 10 dB of margin at ss_hot, the worst corner. Above
about 230 mV of peak output the -36 dBc limit is missed at tt, which is
outside the specification's level. The target exits non-zero because signoff
judges the hd3 rows at every level.

5.6 Output noise contributors
-----------------------------

The bench noise_contributors runs the noise bench's .noise sweep with one
point per summary, so ngspice gives an output-noise density for every
device and noise source. Each density is integrated over 10 kHz to 20 MHz
as row output_noise is, and the devices inside a kit subcircuit are added
in power to the instance that holds them. The shares add to 100.0% of the
total. The run is ``make noise-contributors`` (ss_hot, after trim).

On the extracted core (code 21) the total is 234.8 uVrms. The five largest
contributors are extracted transistors of the core (x309, x937, x223, x631
and x24 in the extracted netlist), at 23.0 uVrms (0.96%) for each of the
first four and 20.9 uVrms (0.79%) for the fifth. The extracted netlist
carries no schematic names, so the table below, from the same run on the
schematic at commit 8099a66 (code 27, total 237.0 uVrms), names them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Instance
     - Output noise (uVrms)
     - Share of power
   * - xdut.xcore.xota3.xina1
     - 33.88
     - 2.04%
   * - xdut.xcore.xota3.xinb2
     - 33.88
     - 2.04%
   * - xdut.xcore.xota2.xinb2
     - 29.61
     - 1.56%
   * - xdut.xcore.xota2.xina1
     - 29.61
     - 1.56%
   * - xdut.xcore.xota1.xinb2
     - 29.60
     - 1.56%

No device holds more than about 2% of the power, so the noise is spread over
the folded cascodes. The 1 Mohm CMFB sense resistors gave 0.020% on the
schematic, all of it from their thermal part, and the 238 res_high_po
devices of the extracted run together give 0.029%. The kit's res_high_po
does make its thermal noise in ngspice 45. Its noise is common mode at the
outputs, which the differential output rejects.

5.7 Operating points of the loop and cmfb benches
-------------------------------------------------

The loop and cmfb benches steer the solver with nodesets and skip gmin
stepping. Each operating point must hold vctl within 0.5 V to 1.0 V and the
master's output common mode within 50 mV of vcm, each ac analysis must stay
within 5 mV of the checked vctl, and the loop gain must have the right sign
at dc, or the run gives no figure. The tuned values over the six corners of
the sign-off are 0.639 V to 0.781 V and 16.1 mV (0.613 V to 0.825 V and
15.6 mV at the other crossings; CI run and make crossings on the final
design), and the untuned solution sits near 1.5 V. With vctl_high set
to 0.6 V in a scratch copy, both benches printed their error and gave no
figure at tt. A physically wrong state could not be forced: nodesets at
1.5 V still converge to the tuned state. At ff_hot ngspice's transient
fallback gives the cmfb bench's point, and its master common-mode figure
then varies between runs of nearly the same circuit, while vctl holds.


5.8 Extraction
--------------

The bench extraction simulates the untrimmed cutoff at the reset code twice
at each corner: on the extracted core that signoff gives, and on the
schematic core with its former estimated wire loads (30 fF on each of n1p,
n1n, outp and outn) put back by the bench. In the CI run of the README the
shift is -5.6% (ff_cold) to -6.0% (ss_hot), before trim (-5.8% at tt,
9.93 MHz against 10.54 MHz). The trim absorbs it at the cost of about two
codes; the divider's k of 0.256 is chosen with it counted, so tt trims to
the reset code 13 (section 5.3). The extracted wiring adds 6125 fF in all
(``signoff run signoff/core.toml --only lvs,pex -v``), most of it in the
capacitor array, where Magic also reports about 9.5 fF between the plates
of each MIM unit beside the device.

6. Findings on the trim register, the model and the CI time
===========================================================

The trim register's sequences, the model's terms and the CPU time of the
longest run were worked through before the register, the model and the
flow were built. The table gives each finding with its failing case,
severity, fix and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A register that latches whatever its shift register holds puts a
       partly shifted word on the trim branches when a tester's word is cut
       short, for example code 13 shifted by three bits of 1 becomes 15.
     - Moves the held cutoff by several codes in production
     - A bit count in the register. sle's rising edge latches only after
       exactly five sclk edges with sle low.
     - Logic bench (words of 1 to 4 and 6 to 13 bits, row logic_bench),
       and the function bench at every corner (code 12, then a partial
       word that must leave 12, then 13).
   * - L2
     - The sle edge that latches a word also clears the bit count. If the
       clear reached the held code's enable within the latch's hold time,
       the word would be dropped at the fast corner.
     - Loses a write at the fast corner
     - The clear path is timed: flow/arcs.tcl turns on OpenSTA's timing
       through clear and preset pins, so the hold check from sle through
       the count to the held code is reported.
     - Flow bench, row flow_slack at the slow and fast corners with a 5%
       derate.
   * - L3
     - An sclk glitch between words shifts a bit, and the next whole word
       then lands one place off.
     - Wrong held code after a glitch
     - Shifting only while sle is low. Edges with sle high load the held
       code for read-back, which changes nothing on t0 to t4.
     - Logic bench, glitches of 2 ns, 0.5 ns and 0.1 ns between words
       (row logic_bench).
   * - L4
     - At power-up the register's outputs are unknown until reset, and an
       unknown trim line gives the reference resistor an undefined code.
     - Unknown cutoff at power-up
     - An asynchronous, active-low reset to code 13 on the held code and
       the shift register.
     - Logic bench, row logic_reset (outputs x or z after reset), and the
       function bench from power-up at every corner.
   * - MD1
     - A model whose capacitors are the drawn C1 and C2 misses the drawn
       core's parasitics, which move the untrimmed cutoff by 5.6% to 6.0%
       (section 5.8), so it could not meet row model_cutoff.
     - Blocks model_cutoff
     - C1, C2 and the input load are read from the admittance of the
       extracted core's nodes at 10 MHz, each with the other nodes held.
     - Row model_cutoff at every corner (model bench).
   * - MD2
     - A transconductor fitted with a pole alone misses its phase at
       10 MHz by 2.8 deg, from the doublet's gate-drain feedthrough, which
       moves Q and the cutoff.
     - Costs model_cutoff margin
     - A feedthrough capacitance from input to output beside the pole,
       fitted up to 60 MHz within 2%.
     - Row model_cutoff at every corner, and model_hd3 with the planted
       1:4 doublet (signoff's faults check).
   * - T1
     - With the model at six corners and the flow added, the function
       bench's 300 s a corner (22.5 us at a 0.5 ns step) made it the
       longest run of the sign-off.
     - CI time
     - Tones from 8 us in place of 20 us, the window and step unchanged.
       The bench prints how long vctl took to settle within 0.1% and its
       drift over the window on every run.
     - Function bench figures vctl_settle_us and vctl_drift_pct at every
       corner, and the bench times of the datasheet (section 8).

7. Findings on power-down, the 5 MHz mode and the drawn macro
=============================================================

The plan for power-down, a 5 MHz cutoff from the same trim and the drawn
macro was read once more before any of it was built, for faults at limits,
errors and mode changes, and against its budgets. Four findings (F1 to F4)
came from that reading. Building power-down then showed four more (P1 to
P4), and the review repairs of the same round add H1 and the records. The
table gives each with its failing case, severity, fix and the run or test
that covers it. F1 to F4 concern the 5 MHz mode and the drawn master.
Section 8 covers the 5 MHz mode and section 9 the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Halving the cutoff by doubling k R runs the slaves at half gm, where
       the doublet leaves its third-order null and the filter lands near
       -36 dBc.
     - Blocks bw5_hd3
     - The master, k, R and the loop stay as signed off. The slaves' gm/C
       halves by capacitor banks or by switching off half of each slave's
       units.
     - Row bw5_hd3 at every corner (bench hd3, 1 MHz tone with bw5 high
       after the 2 MHz tone in the 10 MHz mode). Section 8 gives the way
       chosen.
   * - F2
     - A second trimmed resistor in the master's path lowers the master
       pole to about 7 MHz to 11 MHz and the loop margin to 35 deg to 40
       deg.
     - Blocks the loop in the 5 MHz mode
     - The master's path does not change with the mode.
     - Rows tuning_loop_pm and bw5_tuning_loop_pm at codes 0, 13 and 31
       (bench loop, both modes in one deck).
   * - F3
     - Twice the master drive moves its large-signal Gm 3.6% to 6.4% above
       the slaves', so the 5 MHz cutoff reads about 4.64 MHz at tt, -20 C,
       1.62 V.
     - Blocks bw5_cutoff_after_trim
     - As F1.
     - Rows bw5_cutoff_after_trim (tt, ss_cold and ff_hot at every supply
       and temperature) and bw5_trim_mismatch_cutoff (CI's mismatch
       samples), both from the trim bench's one search, and the budget of
       section 8.1.
   * - F4
     - Magic extracts a p-diffusion divider leg as the three-pin
       res_generic_pd, which the schematic's two-pin rpdiff does not match.
     - Blocks LVS of the drawn master
     - The outer legs are thick-oxide p-diffusion (res_generic_pd__hv),
       which Magic extracts and ngspice solves, in series with res_high_po;
       the p-diffusion share also takes out the cutoff's linear drift over
       temperature (section 9.1).
     - LVS of signoff/master.toml, row master_k there at -20 C, 27 C and
       85 C, and the trim and divider benches on the drawn master.
   * - P1
     - A bias line pulled to its off rail by a switch while the device that
       feeds it still conducts draws current from vdd through the switch,
       for example the error amplifier's drive into the switch that holds
       vctl at zero.
     - Blocks pd_current
     - Every line goes to the rail that turns its devices off, and the gate
       of each device that would feed a held line is pulled too (the drive's
       gate to vdd, ncg to vdd, the ibias mirror to vss, which takes the
       reference current to vss). No switch enters the drawn core.
     - Rows pd_current_tt and pd_current (bench pd, a transient from
       power-up in power-down and one from running, the last 10 us of each
       averaged) at every corner.
   * - P2
     - On release vctl starts from zero and the Miller capacitor, held
       across the supply, must recharge before vctl moves.
     - Wake-up time
     - None needed: vctl is back within 0.5% 3.2 us to 4.8 us after the
       release, of which about 2 us is the recharge.
     - Row pd_wakeup and the bench's settle_us, and the function bench's
       wakeup_us at every corner.
   * - P3
     - The output common mode of the core sits up to 19.5 mV above vcm at
       ss_cold and 10.3 mV at ss_hot once settled, with or without a
       power-down, so the wake-up criterion (within 10 mV of vcm) is never
       met there.
     - pd_wakeup missed at the ss corners
     - Not mended. It is the core's common-mode amplifier's static error,
       which three changes of the bias did not bring within 10 mV at every
       corner (table in section 7.1). It stays in signoff/pending.
     - Row pd_wakeup (bench wakeup, cm_error_mv and settle_us), and the
       crossings record.
   * - P4
     - The differential output offset and the supply rejection had no
       figure, although an integrator needs both. On CI's mismatch samples
       the rejection at 1 MHz reads 33.9 dB to 41.1 dB against 40 dB.
     - supply_rejection missed
     - Rows output_offset and supply_rejection on the trim bench's mismatch
       samples, from one operating point and one ac analysis in the trim
       run. The rejection is not mended (section 7.2) and stays in
       signoff/pending.
     - Rows output_offset and supply_rejection (bench trim, ss_cold and
       ff_hot, three samples, every supply and temperature).
   * - H1
     - The crossings were run at 1.98 V with ff devices for every bench,
       but the headroom bench's worst supply is 1.62 V. With ff devices,
       res and cap high, 1.62 V and 85 C the trim lands on code 20 and
       headroom_margin read 38.6 mV (p-cascodes of the core, vcm 1.05 V,
       output at its peak).
     - Serious
     - The vbpc diode of the bias widened from 6.2 um to 7.0 um (section
       7.3), and the crossing became the sign-off corner
       ff_rchigh_hot_lowvdd. Every bench now runs at all 16 crossings of
       process, passives, supply and temperature (section 5.4).
     - Row headroom_margin at ff_rchigh_hot_lowvdd in CI, and make
       crossings.
   * - RC1
     - The design review held about 1,500 lines, most of them sample and
       crossing records pasted from their generators.
     - Records
     - The records are written into doc/generated/ by their committed
       generators (doc/mismatch_table.py, doc/crossings_table.py) and
       included here.
     - make mismatch and make crossings, and their tests.

7.1 Output common mode
----------------------

The table gives the settled output common mode against vcm, from an
operating point of the whole filter at the reset code (or the trimmed code
where the headroom run gave it), on the extracted core, with the bias as
built and with three changes of the bias. The runs were made with a scratch
script around the filter bench, with each run folder's netlist and the bias
swapped in; they are not make targets.

=========================================  ==========  =========  ======  ===============  ===============  ==============
Bias                                       ss_cold     ss_hot     tt      ff_hot_lowvdd    ff_hot (1.98 V)  ff, res and cap
                                                                                                            high, 85 C, 1.98 V
=========================================  ==========  =========  ======  ===============  ===============  ==============
As built                                   +19.5 mV    +10.3 mV   +7.4    -2.0             -5.3             -10.8
Sink replica under a cascode at vbnc       +14.7       +6.9       +3.8    -5.2             -8.0             -13.9
Tail replica under an input-device copy    +18.3       +7.5       +2.4    -4.6             -14.4            -19.7
at vcm, so it sees the tails' Vds
Both                                       +13.6       +4.1       -1.2    -7.8             -16.9            -22.7 (1.62 V)
=========================================  ==========  =========  ======  ===============  ===============  ==============

The spread over the corners stays 30 mV to 40 mV in every case, so no
change of the bias puts every corner within 10 mV of vcm. On the schematic
core the same points read +8.4 mV at ss_cold, +0.9 mV at tt and -12.2 mV at
ff with res and cap high, 85 C and 1.98 V, so the extraction adds about
+7 mV to +11 mV. The error is the static offset of each transconductor's
common-mode amplifier: its mirror (xcmmir, l = 0.5 um) sees vdd less the
cmfb line, which grows with the supply, and the current that its sinks must
take is the difference of the top sources, the tails and the fixed sinks
(9, 5 and 2 units), so a 1% error in the top sources moves the common mode
by about 3 mV. A mend lies in the core's common-mode amplifier, which is
drawn, and is left to a later change of the core. Row pd_wakeup stays in
signoff/pending with its figures. The wake-up itself is short: the wakeup
bench's settle_us, which takes the common mode against its own settled
value, reads 5.7 us at ss_cold and 4.2 us at tt (``signoff sim
signoff/puktunedfilter.toml wakeup --corner ss_cold,tt``).

One further observation is left open. A run of the wakeup deck at ss_cold
in plain ngspice, outside signoff and without its start-up file, settled
the output common mode at +156 mV after the release, against +19.5 mV in
the same deck under signoff. It was not reproduced under signoff at any
corner or crossing.

7.2 Supply rejection
--------------------

Row supply_rejection reads vdd to the differential output at 1 MHz on the
mismatch samples. On the nominal netlist it is 65 dB (ff_hot, -20 C,
1.62 V); on CI's samples 33.9 dB to 41.1 dB, and 28.0 dB least in make mismatch. An ac split on sample 2 at
that point, with each block given its own supply source, showed the output
common mode following the supply with a gain of +4.5 dB at 1 MHz, where the
common-mode loops have little gain left, and vctl moving by 0.42 of the
supply through the error amplifier's pfet output stage and its Miller
capacitor. Mismatch then turns the common mode into a differential output.
Three mends in the bias were tried on that sample, each by a capacitor on
the lines (scratch deck, ``ac lin 1 1e6 1e6``):

==========================================  ===========================
Change                                      vdd to differential output
==========================================  ===========================
None                                        -36.9 dB
vbp and vbpc to vdd, 10 pF each             -34.3 dB and -36.7 dB
vbnc, vbns and vbcm to vss, 10 pF each      -36.2 dB, -37.2 dB, -36.9 dB
vctl to vss, 30 pF                          -31.6 dB
All bias lines                              -33.7 dB
All bias lines and vctl                     -28.4 dB
==========================================  ===========================

None reaches 40 dB, and holding vbp to vdd makes it worse, because the top
sources then no longer follow the tails that vctl moves. The path is the
common-mode loop's gain at 1 MHz and the error amplifier's output stage.
Both are left to the changes that draw the error amplifier and revisit the
core, and the row stays in signoff/pending with its figure.

7.3 Headroom crossing
---------------------

The p-cascodes' margin at ff, res and cap high, 1.62 V and 85 C was 38.9 mV
while the top sources kept 108.6 mV there, and at ss, 85 C the top sources
kept 64.6 mV and the p-cascodes 73.5 mV. The split between the two is set
by the vbpc diode (xpcdio, pfet_01v8_lvt, l = 1 um) against the p-cascodes
(pfet_01v8_lvt, l = 0.35 um), whose thresholds move apart by about 44 mV
from ss to ff. Four bias changes that track the cascode's threshold were
tried first, each with the headroom bench at eight points at 1.62 V (ss and
ff with res and cap high and low at -20 C and 85 C, and tt), from a scratch
copy of the bench that prints every device:

==================================================  =======================  =======================================
vbpc bias                                           Least top-source margin  Least p-cascode margin
==================================================  =======================  =======================================
Diode l = 1 um, 6.2 um (as built)                   64.6 mV (ss, 85 C)       38.9 mV (ff, res and cap high, 85 C)
Diode l = 0.35 um, 2.2 um and 0.7 um                -38.8 mV / 104.5 mV      above 100 mV / -32.3 mV (ss, 85 C)
Three stacked l = 0.35 um devices, 6.2 um to 3.0 um 10.7 mV (ss, -20 C)      6.6 mV to 42.0 mV (ss, 85 C)
Top-source copy in triode under a cascode copy      36.6 mV (ss, -20 C)      55.2 mV (ff, res and cap high, 85 C)
(l = 0.35 um, 1.5 um)
The same with the cascode copy at l = 0.5 um        74.5 mV                  17.9 mV
Diode l = 1 um, 7.1 um                              51.4 mV (ss, 85 C)       54.8 mV (ff, res and cap high, 85 C)
Diode l = 1 um, 7.4 um                              46.6 mV (ss, 85 C)       60.0 mV
==================================================  =======================  =======================================

The short diodes and the copy of the top source halve the process spread
but give the margin a temperature slope, because their part of the split
scales with the overdrives, which are least at -20 C; the long diode's part
is a threshold difference, flat over temperature but not over process. No
tracking bias kept both ends above 50 mV, so the diode stays long and is
widened to 7.0 um, where the crossings run reads 53.1 mV on the top sources
at ss, res and cap high, 1.62 V, 85 C and 53.0 mV on the p-cascodes at ff,
res and cap high, 1.62 V, 85 C. This takes 11.5 mV from the top sources at
ss, 85 C (64.6 mV before), so the mend is a re-centring of the split and
not a removal of its process spread; the row holds at every point. The
crossings record (section 5.4) gives every point on the final bias.

7.4 Response against the ideal
------------------------------

The trimmed response departs from the ideal second-order Butterworth by
-0.26 dB, +1.34 dB, +2.21 dB and +3.78 dB at fc/2, 2 fc, 4 fc and 10 fc at
tt (positive where it attenuates less; fc the measured -3 dB frequency;
ss_cold and ff_hot within 0.2 dB of these). The cause was split from the
full 3 x 3 differential admittance of the extracted core (input, node 1
and output ports, the others held) from 100 kHz to 1 GHz, which with the
500 ohm source and the 1 pF ADC load reproduces the response bench within
0.01 dB, by removing one term at a time. Scratch decks with ideal current
injections at tt agreed within 0.03 dB.

Each transconductor behaves as Y21 = gm - j w Cf, with Cf = 0.27 pF a side
against gm = 347 uS at tt, a right-half-plane zero near 207 MHz. Most of Cf
is the doublet's gate-drain transcapacitance (the channel charge of the
2.5 um devices, whose fT is about 100 MHz); overlap and wiring add little,
and no folding pole shows below 1 GHz. The zeros of ota1 and ota3 lift the
stopband and lag the phase, so the -90 deg point that the trim centres sits
below f0 and the q figure read there (0.70) overstates the pole Q, which
is 0.64. The table gives the change in the departure when one term is
removed (tt, dB at fc/2, 2 fc, 4 fc, 10 fc).

=====================================  ==============================
Term removed                           Change
=====================================  ==============================
ota1's excess phase                    0, -0.03, -0.20, -1.03
ota3's excess phase                    -0.07, +0.39, +0.43, -0.32
ota4's excess phase                    -0.07, +0.40, +0.60, +0.62
Every transconductor's excess phase    Q = 0.600 of C1/C2 alone
1 kohm source (to 0 ohm)               +0.10 at 10 fc only
CMFB sense resistors                   +0.02, -0.11, -0.15, -0.16
=====================================  ==============================

The trim code itself does not change the shape (codes 9 and 17 at tt
within 0.05 dB). Two mends were drawn and run, each on the core of commit
6c563e0 (vbpc diode at 6.2 um):

- MIM pairs of 10 um x 13 um from the inputs of ota1 and ota3 to their
  outputs, which cancel both feedthroughs, and C1 raised by two half units
  a side: within 0.62 dB of the ideal at every frequency and corner (40.5
  dB at 10 fc at tt), DRC, LVS and core_q met, but the added capacitance
  moved the trim code from 20 to 22 at ss_hot, where headroom_margin fell
  to 36.2 mV (xbias.xncsrc), and the cmfb bench's copy of the core lacks
  the pair. Not taken.
- The pair on ota3 alone, in core_capacitors, with the C2 units shortened
  to 8.65 um so that the codes stay within one: -0.13, +0.66, +1.13 and
  +1.56 dB at tt (38.4 dB at 10 fc against 36.2 dB), with signoff/core.toml
  passing and cutoff_after_trim, trim_mismatch_cutoff (and a fresh draw,
  seed 23), hd3, output_noise (238.0 uVrms at ss_hot), tuning_loop_pm,
  cmfb_pm, headroom_margin and the model rows met on the runs made. The
  function, startup, power, pd, wakeup, divider and extraction benches and
  the crossings were not run on it, and it was made before the vbpc diode
  was mended, so it is not in this design. It is kept as
  review/trials/neutralisation_ota3.patch (and the first mend as
  neutralisation_ota1_ota3.patch), and listed in signoff/pending.

The datasheet gives the departure at every corner (section 4.2).

8. The 5 MHz mode
=================

8.1 Budget of the 5 MHz cutoff
------------------------------

The 5 MHz mode holds the code that the trim finds in the 10 MHz mode, so
its cutoff carries the 10 MHz mode's own error after trim and adds the
error of the ratio between the two modes. Near Q = 0.707 the -3 dB
frequency goes as 1/C2 and hardly moves with C1, because a change of C1
moves w0 and Q in opposite ways (1 pF added to node 1 at tt moved f3db by
+0.6% and f90 by -11%). The ratio is therefore set by the C2 bank. Node
capacitances on the extracted core of commit 7669a50 at tt, from the shift
of f90 with 1 pF added to node 1 and 2 pF added to each output, are 3.69 pF
(C1) and 8.13 pF (C2) a side, of which the MIM units are about 34% and
38%. The rest is gate oxide (the doublets, and the three gate-oxide
capacitors of C2), the ADC's 1 pF, junctions and wiring, none of which
follows the MIM corner (cap_mim_m3_1 is 1.78 to 2.23 fF/um^2). Gate oxide
itself stays within 1.4% over process, supply and temperature
(nfet_01v8, 10 um x 12.5 um, 0.932 pF to 0.959 pF at gate 0.95 V to
1.05 V, tt, ss, ff, -20 C to 85 C).

The budget was written before the circuit, with the three ways the plan
allows. The two capacitor banks were simulated as schematic devices on the
extracted core of commit 7669a50 (scratch runs of the trim bench's search
and response, 7 fF assumed for each floating bottom plate), at tt, and at
ss_cold and ff_hot at -20 C and 85 C. The half-units way was estimated by
hand. Figures are the error of the 5 MHz cutoff against half the 10 MHz
cutoff at the same point, except the first line.

========================================  ==================  ======================  ====================
Term                                      MIM bank            Bank that copies C2     Half the units
========================================  ==================  ======================  ====================
10 MHz mode after trim (carried over)     -2.3% to +1.9%      -2.3% to +1.9%          -2.3% to +1.9%
Process and passive corners               -2.4% to +6.5%      -1.2% to -0.4%          unit matching only
Supply and temperature (at ss and ff)     0.5%                0.1%                   about 0.1%
ADC load 10% off its 1 pF                 0.6%                0.6%                   0.6%
Off state's residual over corners         included above      included above          gate capacitance of
                                                                                      the off half, about
                                                                                      16% of C1, to replace
Mismatch, 3 sigma (10 MHz mode, carried)  -6.8% and -7.7%     -6.8% and -7.7%         larger (half units)
Worst without mismatch                    -5.8% to +9.5%      -4.2% to +2.2%          about 3%
Cost                                      72 MIM units        72 MIM units, 14 gate   every slave cell
                                                              oxide capacitors        redrawn, node-1
                                                                                      replacement switched
========================================  ==================  ======================  ====================

A bank of MIM alone (39 units a side on C2) moves the ratio by the MIM
corner against the rest of C2: 0.4876 at ss_cold and 0.5324 at ff_hot.
The bank that copies C2 holds MIM equal to the fixed C2's MIM (15 units a
side) and gate oxide for all the rest, including the ADC's 1 pF, since
gate oxide has no corner here: 0.4941 to 0.4974 over the same points. Its
gate-oxide part cannot float when off, so its channel side is held at vdd,
where the oxide is in deep depletion and still puts 18% of its capacitance
on the output (0.172 pF of 0.945 pF at tt). That residual, the MIM bottom
plates and the switch junctions are paid for in the fixed C2 (two
gate-oxide capacitors of 10.4 um instead of three of 12.5 um) and C1 (units
8.4 um long), so that the 10 MHz mode keeps its codes (13 at tt, 20 at
ss_cold, 6 at ff_hot, against 13, 20 and 7), which matters because a
moved code costs headroom in the bias at ss_hot (section 7.4). The C1 bank
is MIM alone: its ratio error moves Q of the 5 MHz mode by about 2% over
the MIM corner (0.686 to 0.714) and the cutoff by less than 0.3%.

Halving the units keeps the ratio by unit matching, but every slave cell
and its drawing change, and the off half's gate capacitance on node 1 must
be replaced in that mode by a switched capacitor, which brings back the
make-up question on C1. The bank that copies C2 was chosen. Its residual
in the 10 MHz mode and the make-up of the drawn core are checked again on
the extraction (section 8.2).

8.2 On the drawn core
---------------------

The banks are drawn beside the fixed array (layout/banks.tcl), and
signoff/core.toml passes DRC, LVS and core_q (0.691 to 0.707). On the
extraction the wiring between each bank unit's plates adds about 0.25 pF
to the C1 bank, which raised Q of the 5 MHz mode to 0.720 at tt; the C1
bank's units were shortened to 9 um, and the C2 gate-oxide bank to 10.45 um
to centre the ratio. The table gives the trimmed cutoff and Q of both modes
and their ratio at -20 C, 1.62 V and at 85 C, 1.98 V, from the trim bench
of the whole CI run at commit a8f95b0, on the extracted core, with the code
of the 10 MHz search.

=========  ====  ==============================  ==============================  ===============
Corner     Code  10 MHz mode (MHz), Q            5 MHz mode (MHz), Q             Ratio
=========  ====  ==============================  ==============================  ===============
tt         13    9.834, 0.704 / 10.074, 0.701    4.907, 0.702 / 5.034, 0.702     0.4989 / 0.4997
ss_cold    20    9.885, 0.701 / 10.130, 0.698    4.949, 0.713 / 5.080, 0.713     0.5007 / 0.5015
ff_hot     7     10.039, 0.707 / 10.285, 0.704   4.986, 0.690 / 5.113, 0.689     0.4967 / 0.4971
=========  ====  ==============================  ==============================  ===============

The same run reads the 5 MHz cutoff from 4.91 MHz to
5.11 MHz at tt, ss_cold and ff_hot over supply and temperature, and 4.87
MHz to 5.09 MHz on its mismatch samples, within the 4.7 MHz to 5.3 MHz of
the row. The codes are 13, 20 and 7, as before the banks, and
headroom_margin stays at 53.0 mV. The untrimmed cutoff of the extracted
core now lies 7.5% to 8.3% below the schematic's (row extraction_shift,
5.4% to 6.0% before), because the schematic has neither the banks' wiring
nor their bottom plates' capacitance in the 10 MHz mode. The trim takes it
up, as the codes show. The fresh draw of make mismatch is given in section
5.2. ``make crossings`` was not run on the banks: the crossings record of
section 5.4 is from commit c9a2e74, before them, and holds no 5 MHz rows.

8.3 Findings of the 5 MHz mode
------------------------------

Building and running the mode showed the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The off banks leave capacitance on the nodes in the 10 MHz mode
       (the gate-oxide bank keeps 18% of its oxide capacitance in deep
       depletion; bottom plates and switch junctions add their own), which
       moved the code at tt from 13 to 15, and a moved code costs headroom
       in the bias at ss_hot.
     - Serious
     - The fixed C1 and C2 pay for the residual (section 8.1), so the codes
       stay 13, 20 and 7.
     - Row headroom_margin, the trim bench's code at every corner, and
       rows cutoff_after_trim and trim_mismatch_cutoff.
   * - B2
     - A bank of MIM alone moves the ratio of the two cutoffs with the MIM
       corner (0.488 at ss_cold to 0.532 at ff_hot).
     - Blocks bw5_cutoff_after_trim with mismatch
     - The C2 bank copies the make-up of the fixed C2 (section 8.1).
     - Rows bw5_cutoff_after_trim and bw5_trim_mismatch_cutoff, and make
       mismatch.
   * - B3
     - A mode change switches about 10 pF a side, which steps the output
       common mode by 140 mV to 416 mV before the common-mode loops restore
       it within 0.5 us to 1.5 us. An ADC sampling then would see it.
     - Note for the integrator
     - None in the circuit. The datasheet gives the step (section 4.5), and
       the mode is meant to change between acquisitions.
     - Bench mode_switch (cm_peak_down_mv, cm_peak_up_mv) at every corner.
   * - B4
     - At ss_cold and ss_hot the output common mode settles 19.3 mV and
       10.1 mV above vcm in either mode, so bw5_pd_wakeup and mode_switch,
       which wait for it to come within 10 mV, read their windows' ends
       there. It is the static error of the core's common-mode amplifiers
       behind P3, whose three recorded attempts are in section 7.1.
     - bw5_pd_wakeup and mode_switch missed at the ss corners
     - Not mended in this change; it lies in the core's common-mode
       amplifier. Both rows stay in signoff/pending.
     - Rows bw5_pd_wakeup and mode_switch (benches wakeup and mode_switch,
       with cm_error_mv).
   * - B5
     - Setting bw5 by a source's dc value alone left the banks off in the
       loop and cmfb benches at ff_cold and ff_hot, where the operating
       point ends in ngspice's transient fallback, which takes each source
       at time zero.
     - Bench fault
     - Every bench sets the mode on the source's waveform too (alterparam
       and reset in the decks, the PWL in FilterBench.mode), and reads bw5
       back at the pin after each operating point.
     - Benches loop, cmfb, wakeup, mode_switch, trim, hd3, noise and model
       (each fails on a pin at the wrong level), and
       tests/test_bench_wiring.py.
   * - B6
     - The hd3 bench would have doubled its time with a second tone at
       1 MHz, and CI aims at 30 minutes.
     - CI time
     - The level search stops once the output is within 0.5% of its target
       (0.09 dB of HD3), usually after two passes, and the 1 MHz tone
       starts from the source level found at 2 MHz and settles for the
       same time.
     - tests/test_hd3_level.py, and the hd3 rows in CI (-45.7 dBc at
       ss_hot, as before).

9. The drawn macro
==================

The master, the error amplifier and the bias are drawn by Magic Tcl scripts
from the kit's generators, like the core, and signed off each in a
configuration of its own (signoff/master.toml, signoff/erramp.toml,
signoff/bias.toml: DRC in Magic and the kit's KLayout deck, LVS by netgen,
capacitance extraction and one row on the block alone). The models
configuration simulates every drawn block's extraction, and the estimated
wire loads are gone from the schematics. Magic writes every finger of a
drawn transistor as a device of its own, so the benches simulate each
extraction with its parallel fingers joined into one device of the
schematic's total width and finger count, and its parallel capacitances
summed (make merged, python/puktunedfilter/merge.py); signoff matches that
netlist against the schematic and its capacitance against Magic's. The top cell
(layout/puktunedfilter.tcl) reads the four blocks' GDS and joins them on
straight metal4 tracks, one net a track, that continue the core's channel to
the left, with every pin on its track at the macro's left edge.
signoff/puktunedfilter_macro.toml checks its DRC, its LVS against
spice/puktunedfilter.spice and its LEF, and simulates the flat extracted
macro for the rows of section 9.4.

9.1 The divider (finding F4)
----------------------------

Magic extracts every diffusion resistor as the kit's three-pin device with
its well, and the thin-oxide p-diffusion wrapper (res_generic_pd) cannot be
solved by ngspice: a scratch operating point of the divider at tt read k
0.160, 0.288 and 0.338 at -20 C, 27 C and 85 C with it, against 0.263,
0.256 and 0.247 with the two-pin rpdiff model that the schematic used. A
redefinition of the kit's subcircuit is ignored by ngspice, and no
poly pair of the kit (res_generic_po at +892 ppm/K against res_high_po at
+514 ppm/K) gives more than -378 ppm/K of k at any divider ratio, against the
-554 ppm/K of the signed-off divider. The thick-oxide p-diffusion wrapper
(res_generic_pd__hv, +1369 ppm/K) uses the kit's ordinary diode model and
solves: the same scratch operating point read 0.270, 0.262 and 0.252. Each
outer leg is now 50 um of it (w = 1 um, its n-well on vdd) in series with
17.4 um of res_high_po (w = 1.41 um), and the middle leg is unchanged, so
k is 0.256 at 27 C as before and the codes stay 13 at tt.

The share of p-diffusion sets the temperature coefficient of k R, and it was
chosen from a split of the trimmed cutoff's drift, taken before the change
from the CI run at a8f95b0 (extracted core, at tt and 1.62 V, trim at 27 C
and 1.8 V) and from scratch operating points of the divider and the trimmed
resistor at code 13. The cutoff's -90 deg point is w0, the ratio of the
-3 dB point to it follows Q, and k R was read apart. The table below gives
each term's share of the cutoff's change from 27 C.

==========================================  ==========  ==========
Term                                        -20 C       85 C
==========================================  ==========  ==========
k R (the master sets gm = 1/(k R))          -0.55%      +0.19%
Master's drive, offset and slave tracking   -0.72%      +0.47%
Q (the -3 dB point against w0)              +0.29%      -0.31%
Cutoff after trim                           -0.99%      +0.35%
==========================================  ==========  ==========

The largest term is the master's own: at 53 mV of drive its large-signal Gm
follows temperature a little apart from the slaves' small-signal gm. It
lies in the transconductor's bias and cannot be taken out without changing
the master that the loop's margin and the trim range were signed off with,
so k R now carries its slope as well as its own: with 50 um of
p-diffusion a leg, k R rises by 0.09% at -20 C and 0.67% at 85 C. The
trim bench (scratch run at commit 745b8cf, tt, ss_cold and ff_hot at
1.62 V) then reads the cutoff after trim within -0.52% and -0.51% of its
27 C value at tt (-0.43% and -0.66% at ss_cold, -0.59% and -0.36% at
ff_hot), against -0.99% and +0.35% before. What is left is the curvature of
the master's term, which a linear coefficient cannot follow.

make mismatch on the drawn master (started at commit 9ca0ba2, seed 7, the
same 30 samples a corner as before, doc/generated/mismatch_samples.rst)
moved the mean cutoff at -20 C and 1.62 V from -2.3% to -1.4% at ss_cold and
from -1.6% to -0.7% at ff_hot. The sigmas are 1.5% and 1.95%, so three sigma
now reads -5.9% at ss_cold, inside the -6% of the mismatch rows, and -6.6%
at ff_hot, which stays in signoff/pending with the 5 MHz mode's -6.9%. Every
sample meets both modes' rows (9.471 MHz and 4.718 MHz least).

A fresh draw on the final circuits (commit b8a250a, seed 41, eight samples
a corner, ``signoff sim signoff/puktunedfilter.toml trim --corner
ss_cold,ff_hot --at vdd=1.62 --at temp=-20 --samples 8 --seed 41 -j 8``)
met the cutoff on 16 of 16 points (9.452 MHz to 9.968 MHz) and the 5 MHz
cutoff on 16 of 16 (4.745 MHz least), gain -0.31 dB to +0.08 dB. The same
draw read the output offset up to 12.01 mV, 4 of 16 points above row
output_offset's 10 mV, and the supply rejection from 28.4 dB: both are the
open items output_offset_3sigma and supply_rejection of signoff/pending.

The drawn master gives k within 0.001% of its schematic at -20 C, 27 C and
85 C (row master_k of signoff/master.toml: 0.2613, 0.2558 and 0.2495 at
tt), because only capacitance is extracted and the drawn legs are two
25 um pieces each. The divider bench moves the p-diffusion alone by 15% to
stand for its own process spread, which the kit's corners do not separate
from res_high_po's; it finds the pieces by their model in the drawn
master's netlist.

9.2 The drawn blocks
--------------------

Each block's configuration holds one row on that block alone, judged at tt,
ss_cold and ff_hot. The figures below come from the runs of each
configuration when its block was first drawn (signoff run at commits
bdeb038 for the error amplifier and the bias, and 25a771b for the master),
with the same bench run with --schematic beside them. CI's run gives them
again at the commit it names in the README.

==========================  ===============  ==========================  ==========================
Row (configuration)         Limit            Extracted (tt, ss_cold,     Schematic
                                             ff_hot)
==========================  ===============  ==========================  ==========================
master_k (master), at       0.23 to 0.29     0.2613, 0.2558, 0.2495;     equal at tt
-20 C, 27 C, 85 C                            0.2639, 0.2584, 0.2521;
                                             0.2579, 0.2524, 0.2461
erramp_offset (erramp)      -3 mV to 3 mV    -0.90, -0.63, -1.30 mV      -1.03, -0.74, -1.47 mV
bias_unit_current (bias)    9 uA to 11 uA    9.78, 9.38, 10.02 uA        equal
==========================  ===============  ==========================  ==========================

The error amplifier's Miller capacitor was later enlarged from 47 um to
55 um square (finding M8), which leaves its offset as it was and makes the
cell 110.1 um by 90.8 um. The error amplifier's offset reads 0.1 mV to
0.17 mV less drawn, because
each mirror load is drawn as two 1.75 um fingers in place of one 3.5 um
finger. The bias row is an operating point, so its extraction changes
nothing. The master's transconductor keeps the slaves' rows at their
heights and order; its stacked top sources, 75 fingers a device, fill the
slaves' two top-source rows at 151 fingers a row, with one half group a side
ending its diffusion on the drain, and the sense network that the master's
cell holds (the slaves' sense cells stand apart in the core's row) is drawn
on its side under the wide rows. The planted fault of
signoff/master.toml moves one unit segment of the p copy's trimmed resistor
from bit 0 to bit 1 in the layout alone, which LVS refuses (the two chains
read 216 um and 360 um against 192 um and 384 um).

9.3 The top cell
----------------

The core keeps its origin. The master stands 9 um left of it with its
bottom level with the core's row, so that its transconductor ends the row of
the slaves; the gap keeps the master's deep n-well 6.3 um from that of the
core's first transconductor. The error amplifier and the bias stand above
the channel, upside down, placed left to right until none of their metal3
stubs meets another net's stub. The core's metal4 tracks continue to the
macro's left edge at their own heights, and the thirteen nets that the core
does not carry (mp, mn, vbea, pd, pdb, refp, refn, ibias, t0 to t4) get a
track each above them. signoff/puktunedfilter_macro.toml passes DRC in
Magic and the KLayout deck, LVS against spice/puktunedfilter.spice (with the
blocks' schematics) and its LEF check: the macro's size, each pin on its
track's metal4 at the left edge, and every other shape under an obstruction,
as Magic writes it with lef write -hide. The macro measures 774.4 um by
283.5 um (219,500 um2), twice the core's 112,495 um2: the banks of the
5 MHz mode now fill the spaces beside the core's array where the plan put
the blocks, and the master alone is 368.5 um wide. About 200 um by 120 um
above the channel, left of the core, is free.

9.4 Rows on the extracted macro
-------------------------------

The macro's configuration simulates the flat extraction of the whole
macro, tracks included, at the filter's seven corners. Its extraction bench
reads the untrimmed cutoff at the reset code against the schematic with
the estimated wire loads it had before the layout (row macro_cutoff_shift,
-12% to 0%, the reach of the trim's codes below the reset code): -9.0% at
tt in a scratch run at commit 3dac84b, against -8.1% for the drawn blocks
with the top cell's schematic around them (row extraction_shift of the
filter's configuration), so the top cell's tracks take about 0.9% more.
CI's figures at every corner are in the datasheet's section 8.

The common-mode loops cannot be broken inside the extracted core, so row
cmfb_pm is judged on a schematic copy (bench cmfb), and their stability on
the extracted macro is shown by steps instead (bench cm_step): 20 mV of vcm
together with the inputs' common mode, and 20 mV of supply, each in a run
of its own from the tuned state. Row cm_step_settle (at most 3 us, to
within 0.2 mV of the final value) is met: 0.90 us to 1.47 us in CI at
commit 324f0bc. Row cm_step_overshoot (at most 20%) is not: 76.6% to 87.4%
there, the worse of the two steps at each corner. The output common mode
overshoots the vcm step by 75% to 88%, and after the supply step it returns
past its final value by 60% to 83% of its first excursion (scratch runs on
the extracted core at commit 8a40358). It stays in signoff/pending.

The loops themselves are well damped: the extremum after the first
overshoot is 5% to 9% of it, and cmfb_pm reads 61 deg to 68 deg. Each
transconductor's sense tap has 0.3 pF to vss beside its 0.1 pF bypass
capacitors, put there to cut the loop gain above about 2 MHz. That makes
the tap a lag-lead in the feedback path, which passes a fast change at 0.4
of its size, so the loop first moves the node about 2.5 times as far (node
1 jumps 47 mV within 20 ns of the 20 mV vcm step at tt) before the tap's
0.25 us time constant lets it back. Four attempts were made on the
schematic, each kept as a patch in review/trials/ (cm_step_attempt1 to 4),
with the figures below at tt, ss_cold and ff_hot from cm_step and cmfb run
with --schematic.

==============================================  ==================  ==================  ==================
Attempt                                         Input step          Supply step         Least CMFB margin
==============================================  ==================  ==================  ==================
None (the design)                               74%, 70%, 76%       63%, 53%, 74%       65.7, 65.9, 61.7
1: no tap capacitor                             7.7%, 7.0%, 7.5%    40%, 33%, 47%       44.0, 51.8, 36.7
2: no tap capacitor, 23 kohm and 0.5 pF on      13%, 12%, 13%       42%, 35%, 47%       61.7, 66.1, 57.2
each cmfb node
3: one 0.1 pF tap unit in place of three        31%, 29%, 32%       50%, 42%, 57%       54.7, 62.4, 47.6
4: the sense network copied before the          12%, 12%, 13%       63%, 54%, 74%       65.5, 65.6, 61.9
amplifier's vcm input
==============================================  ==================  ==================  ==================

Attempt 2 moves the gain cut into the forward path and meets the input step
with both modes' margins, but no change in the transconductor reaches the
supply step. In a scratch copy of the deck a 20 mV drop of vdd pulls vctl
down by about 11 mV for about 300 ns through the error amplifier's pfet
output stage, the tails follow at once, and vbp and vbns follow through the
bias with other delays, so the transconductors' common-mode current pushes
one way and then the other. Holding vctl on an ideal 1 nF there (a
diagnostic only) takes the supply step to a 1.1 mV peak with 1% overshoot.
The same path keeps row supply_rejection open (section 7.2). Attempt 2
would need the sense cells and the transconductor cell drawn again (eight
more MIM units and a resistor each), and the supply path a change of the
error amplifier or the bias with the tuning loop's margin checked again, so
neither is in this change.

With the blocks drawn and the new divider, the static common-mode error of
finding B4 reads 15.0 mV above vcm at ss_cold (19.3 mV before) and 6.3 mV at
ss_hot (10.1 mV before), in CI's run named in the README. Rows pd_wakeup,
bw5_pd_wakeup and mode_switch are therefore met at ss_hot with the fingers
joined (finding M9) and still read their windows' ends at ss_cold, where
they stay in signoff/pending.

9.5 Findings of the drawn macro
-------------------------------

Drawing the blocks and the macro showed the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The thin-oxide p-diffusion resistor that Magic extracts for the
       divider cannot be solved by ngspice (k 0.160 to 0.338), and the
       trimmed cutoff drifted -0.99% and +0.35% from 27 C to -20 C and
       85 C, mostly from the master's own term.
     - Serious
     - Thick-oxide p-diffusion in series with res_high_po, its share set
       so that k R carries the drift (section 9.1).
     - LVS and row master_k of signoff/master.toml; rows cutoff_after_trim
       and trim_mismatch_cutoff; make mismatch.
   * - M2
     - The master's stacked top sources have 75 fingers a device, which
       shared diffusion draws only in pairs; 76 fingers would raise the
       stack's W/L 5.6% above the slaves' and move its current by 1.3%.
     - Layout
     - One half group a side ends its diffusion on the drain, so the
       schematic keeps 75 fingers.
     - LVS of signoff/master.toml, tests/test_master_replica.py.
   * - M3
     - The master's deep n-well stood 4 um from the core's first
       transconductor's (dnwell.2, 6.3 um) and near its n-well (nwell.7).
     - DRC
     - The master stands 9 um from the core.
     - DRC of signoff/puktunedfilter_macro.toml.
   * - M4
     - The top cell's tracks stopped 1 um short of the core's pin pieces,
       so LVS found 152 nets against 139.
     - LVS
     - Each track runs onto its pin piece at the core's left edge.
     - LVS of signoff/puktunedfilter_macro.toml.
   * - M5
     - The output common mode overshoots a vcm step by 75% to 88% and
       returns past its final value after a supply step by 60% to 83%,
       with well damped loops, from the sense tap's lag-lead and from vctl
       following the supply.
     - Misses cm_step_overshoot
     - Four recorded attempts (section 9.4); attempt 2 meets the input step
       and would need the sense and transconductor cells drawn again; the
       supply step needs the error amplifier's or the bias's supply path
       changed. Not in this change.
     - Rows cm_step_overshoot and cm_step_settle of
       signoff/puktunedfilter_macro.toml, on signoff/pending.
   * - M7
     - With every block extracted finger by finger the benches ran two to
       four times as long (the power bench at tt 284 s against 127 s with
       the master's schematic, under CI's load; function 18 min a corner),
       and CI passed 50 minutes before it was stopped.
     - CI time
     - Each extraction is simulated with its parallel fingers joined: 1245
       devices of the core to 563, 822 of the master to 216, 2183 of the
       flat macro to 833. The power, trim and headroom figures at tt and the
       common-mode step on the macro agree with the single-finger netlists
       within 0.15%.
     - tests/test_merge.py; LVS and capacitance of each merged netlist by
       signoff in every run; CI's time in the README.
   * - M8
     - With every block drawn, row tuning_loop_pm read 52.3 deg at
       ff_cold, code 0 (bw5 53.1 deg), against 61.6 deg before: the drawn
       master's outputs and fold nodes and the drawn error amplifier carry
       more capacitance than their schematics (59.5 deg with the master's
       schematic, 55.3 deg with the error amplifier's, scratch runs).
     - Blocks tuning_loop_pm
     - The Miller capacitor grows from 47 um to 55 um square (4.4 pF to
       6 pF), which lowers the loop's crossover: 67.6 deg at ff_cold.
     - Rows tuning_loop_pm and bw5_tuning_loop_pm, and the start-up and
       wake-up rows, in CI.
   * - M6
     - The banks fill the spaces beside the core's array, so the blocks do
       not fit inside the core's outline and the macro is twice the core's
       area.
     - Area
     - The master ends the transconductor row on the left, the error
       amplifier and the bias stand above the channel there.
     - Row macro_area (at most twice the core's area).
   * - M9
     - At ss and ff a joined device's current differs, so pd_wakeup, met
       at ss_hot with the fingers joined, fails there on Magic's
       single-finger netlist.
     - Documents
     - The documents say so.
     - Row pd_wakeup, fingers joined; the single-finger netlist is not
       run.
