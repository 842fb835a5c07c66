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
     - Code 0 at 1.37 and code 31 at 0.73 of the reset-code R, and a search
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
     - Open. A sixth trim bit or a coarse k option is needed.
     - Row divider_spread_cutoff (bench divider, p-diffusion legs at 0.85
       and 1.15 of their corner value, ss_cold and ff_hot). At ss_cold with
       the legs at 0.85 the search ends at code 31 with the phase at -93.1
       deg, so the row is listed in signoff/pending.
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
run each, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Run
     - Corner
     - Figures
   * - make review-drive
     - tt at -20, 27 and 85 C
     - Master Gm at its 53 mV drive against a slave's small-signal gm:
       +0.57% at -20 C, +0.03% at 27 C, -0.21% at 85 C (signoff sim
       ota_drive --corner tt --at temp=-20,27,85), so 0.78 points of drift
       over temperature.
   * - make review-erramp
     - ss_cold
     - Input common mode 0.8 V to 1.2 V: least gain 65.8 dB, largest
       offset 0.39 mV (signoff sim erramp_cm --corner ss_cold).
