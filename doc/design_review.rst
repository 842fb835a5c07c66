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
     - A divider gives the master k Vref (k = 0.268, about 54 mV), and R is
       scaled to 1/(k gm).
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
       measured loading in 0.2 pF units (14 and 30 a side). Q after trim is
       0.703 at tt, 0.704 at ss_cold and 0.701 at ff_hot (make plots).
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
   * - X1
     - The corners had not been run at the crossings of the ranges (slow
       and cold, fast and hot at low supply, passives against transistors).
     - Unknown until run
     - None needed where every figure holds (section 5.4).
     - The run ``make crossings`` (review/crossings.toml, which adds the
       crossing corners to the sign-off configuration outside CI).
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

