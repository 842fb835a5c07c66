.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================================
puktunedfilter design failure log
=====================================

1. Circuits
===========

Each failure below was seen in a simulation of the named block or bench. The
table gives the cause found and the change that removed it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Master divider ratio read 0.349 instead of 0.310 and wandered with
       temperature
     - The well diodes inside the kit's res_generic_pd wrapper carry a 0.9
       nohm series resistance, which ngspice cannot solve in double precision.
     - The outer legs called the p-diffusion resistor model (rpdiff)
       directly until the master was drawn, which needs a device that Magic
       extracts (section 5).
   * - ngspice stopped at the ff corner on a trim switch
     - The ff bin of nfet_01v8 at l = 0.15 um and a total width of 5 um to
       7 um has a negative Pclm.
     - Switch widths are units of 2.4 um, so no nfet total falls in that bin.
   * - Error amplifier phase margin 55 deg in its first cut
     - The pfet_01v8 mirror loads put a pole near the unity-gain frequency.
     - pfet_01v8_lvt loads widened to w = 40 um.
   * - Error amplifier phase margin 57 deg at twice its unity-gain frequency
     - The nulling resistor left the right-half-plane zero too low.
     - Nulling resistor raised to about 17 kohm.
   * - Error amplifier needed 16 pF of Miller capacitance
     - A plain input pair has too much gm for a 1 MHz unity-gain frequency.
     - Source degeneration of 57 kohm, so Cc is about 4.4 pF.
   * - Filter Q of 0.73 to 0.75 after the first trim runs, with the -3 dB
       frequency 5% above the -90 deg point
     - Seven and twelve 0.4 pF units gave too coarse a C1/C2 ratio once the
       OTA loading and the ADC's 1 pF were counted.
     - 0.2 pF units, 13 in C1 and 24 in C2. Q is 0.711 at tt.
   * - Output noise 362 uVrms at tt against 250 uVrms
     - Flicker noise of the tail and sink transistors (57% of the total).
       The doublet splits each tail's current 1:8, so 78% of the tail noise
       reaches the differential output.
     - Tails and sinks of longer and wider units (tail unit w = 8 um,
       l = 2 um), and the core scaled by 1.25 (C1 and C2, every current, and
       the divider ratio k from 0.31 to 0.249). 228 uVrms at tt and 233 uVrms
       at ss_hot.
   * - A 1:4 doublet cut the noise to 190 uVrms but gave HD3 of -19 dBc to
       -24 dBc in the filter
     - The higher gm per current lowered every current, and the sinks then
       carried less than the peak signal current, so the folded cascode
       starved on each peak.
     - Kept the 1:8 doublet. The tops carry 1.8 times a tail, so the sinks
       keep about twice the peak signal current at every corner.
   * - HD3 of -29.6 dBc at ff_cold after the tops were cut from seven to six
       units to save noise
     - The same starvation as above.
     - Nine top units with five tail units, after the scaling.
   * - Headroom 35 mV at ss_hot on the top sources
     - The pfet cascodes carried 25% more current after the scaling, so
       their Vsg rose and the fold nodes with it.
     - Cascodes widened from 24 um to 32 um. 70 mV at ss_hot.
   * - CMFB margin 43 deg on node 1 at ff_hot, and 32 mV of common-mode
       error before that
     - All sinks were CMFB units. Balancing the larger sink current through
       a 1.3:1 mirror raised the loop gain and the crossover.
     - Two fixed sink units a side, biased from a top-source copy (vbns),
       beside four CMFB units. 64 deg at ff_hot, 67 deg at ff_cold.
   * - With three fixed units a side the master's CM loop never crossed
       unity at ss_cold, which the cmfb bench fails
     - Too little of the sink current was left under CMFB control for the
       master, whose outputs are loaded by the rtrim resistors.
     - Two fixed and four CMFB units a side.
   * - Headroom of -16 mV at ss_hot on the pfet that feeds the vbnc diode,
       once the headroom bench judged the trimmed code (code 23) and not the
       reset code
     - At the trimmed code every overdrive is larger, and vbnc rose to within
       a top source's Vdsat of vdd. The p-cascodes had 43 mV at the same
       point.
     - vbnc is fed from a wide pfet_01v8_lvt mirror of a tail unit, its diode
       is 0.7 um x 2.5 um, the sinks are 1.5 times wider, the p-cascodes are
       48 um wide and the vbpc diode 5.5 um. The least margin is 66 mV at
       ss_hot and 76 mV at ss_cold, after trim.
   * - The trim bench read f3db = 27.8 MHz and a gain of -12.6 dB at ss,
       1.98 V, on one mismatch sample
     - The DC equations have a second solution with vctl near 1.5 V and every
       common mode high. A transient started from that whole state returns to
       the tuned state within 20 us, so the state is not stable, but the
       operating-point solver landed on it.
     - Nodesets on vctl, the fixed-sink bias and the signal nodes, and a
       check of every operating point against the master's output common
       mode. A point off the tuned state fails the run.
   * - Production trim on mismatch samples, first cut: 8.90 MHz at ss_cold
       (sample 2), gain +0.62 dB, and at ff_hot 6 of 18 searches ended at
       code 0
     - The slaves' gm differs by up to 7% because the doublet's gm at zero
       input rests on the threshold of its 2.4 um x 0.5 um unit device. The
       master's offset, mostly from the short top sources, reached several
       percent of its 50 mV drive, and the nominal code at ff_hot was 1.
     - Attempt 2: input units of 4.8 um x 1 um and top sources of 18 um x
       1 um (four times the area), C1 trimmed to 14 units for Q. The gain row
       is met (+0.31 dB), and 9.26 MHz at ss_cold is the worst cutoff, but
       ff_hot still ended at code 0 in 6 of 18 searches.
   * - Trim range used up at ff_hot on mismatch samples (attempt 2 above)
     - Code 0 gave only 1.37 times the reset-code resistance, and ff_hot
       needs 1.35 before offsets.
     - Attempt 3: G0 = 28.9 dG in place of 34.9 dG (a 29-unit dummy switch),
       segments of 30.3 um, so code 0 gives 1.46 and code 31 gives 0.70 of
       the reset-code resistance. Every search then ended inside the range at
       ss_cold, but at ff_hot one sample still ended at code 0 (-89.5 deg),
       because the nominal codes ran from 3 at ff_hot to 23 at ss_cold.
   * - Trim centre off the middle of the range (attempt 3 above)
     - k = 0.249 put the reset-code cutoff 7% high, so ff_hot sat near code 0.
     - Attempt 4: k = 0.268 (middle leg 42.7 um). The mismatch rows are met
       at ss_cold (9.79 MHz to 10.13 MHz) and ff_hot (9.61 MHz to 10.09 MHz)
       in at most five measurements (signoff sim trim at each corner).
   * - The trim search fails with the p-diffusion legs moved 15% apart from
       res_high_po (at ff_hot with the legs high before the trim centre
       moved, at ss_cold with the legs low after)
     - The divider ratio k depends on two resistor materials. Moved apart,
       k moves about 10% and the trim range cannot absorb it at the ends of
       the kit's spread.
     - A wider trim span with the typical corner at the reset code:
       segments of 24.0 um in place of 30.3 um and a fixed branch of
       34.6 um, so code 31 gives -33.6% and code 0 +57.8% of the reset-code
       resistance. The row is met at both corners (see the trim-range budget
       in doc/design_review.rst).
   * - Eight samples of a second seed draw missed the cutoff row on four of
       sixteen points, with gain up to +0.69 dB and Q from 0.656 to 0.678
     - The doublet's pairs work on the slope of their gm curves at zero
       input, so the offset between pair a and pair b moves gm. The 4.8/1
       unit device (2.5 mV sigma) set most of it: gain spread 3.3% and Q
       spread 3.0% sigma between the slaves.
     - Doublet units of 12/2.5 (6.25 times the area at the same W/L), so the
       spread falls to 1.3% and 1.3% sigma. Four times the area gave 1.65%,
       too near the 5.9% of the gain row at 3 sigma.
   * - Q of 0.809 with 14 units of C1, 0.742 with 9, after the doublet
       resize
     - The larger doublet adds about 1 pF of gate capacitance on node 1.
     - C1 of 7.5 units a side on the schematic (7 units after extraction,
       below).
   * - Headroom of 36 mV at ss_hot with 8/8 error-amplifier tails
     - The longer tails raised the amplifier's input floor.
     - Reverted. The offset was cut by another topology (below).
   * - cmfb_pm of 44.5 deg at ff_hot and 47.1 deg at ff_cold after the
       doublet resize
     - Cutting C1 took common-mode capacitance off node 1, and the doublet's
       gate capacitance loads node 1 differentially only. Node 1 crossed
       unity at 43 MHz.
     - Three 0.1 pF MIM units from each sense tap to vss. With the bypass
       capacitors they form a lag network that cuts the sensed common mode
       2.5 times above about 2 MHz and keeps the dc gain. 64.3 deg at the
       worst corner (ff_cold) on the schematic.
   * - A second cmfb diode with one more fixed sink a side left the master's
       common-mode loop below unity at ss_cold
     - The master's common-mode loop has only 4.7 dB to 7.5 dB at dc, and
       the change took 6 dB of it.
     - Not taken. The tap capacitors above were used instead.
   * - Master gm error of 9.9% sigma over mismatch, 5.5% of it from the
       error amplifier (10 mV sigma of input offset)
     - The amplifier's split tails carried their mismatch through the 57
       kohm degeneration resistor, and the low Gm referred the mirror's
       mismatch to the input at a large gain.
     - One common tail and each input split 1:3, with three quarters of the
       current dumped to vdd, so Gm stays near 25 uS with no degeneration.
       2.18 mV sigma at ss, -20 C. A 1:7 split with 10/4 loads reached
       1.67 mV but took tuning_loop_pm to 38.2 deg at ff_cold, and 5/2 loads
       gave 2.7 mV to 3.3 mV at 56.7 deg to 58.8 deg. 3.5/3.5 loads and a
       23 kohm nulling resistor gave 2.18 mV at 63.4 deg.
   * - On the extracted core, the cutoff after trim read 10.78 MHz at
       ff_hot (Q 0.74), against 10.6 MHz
     - The drawn core's wiring adds capacitance to node 1 that the 30 fF
       estimate left out, and Q follows sqrt(C1/C2).
     - C1 of 7 units a side (the half units are dummies now). 9.80 MHz to
       10.50 MHz over the corners and their supply and temperature grid on
       the extracted core, without mismatch.
   * - On the extracted core with C1 of 7 units, row trim_mismatch_cutoff
       read 10.77 MHz at ff_hot (sample 3, 1.98 V, 27 C), with Q from 0.742
       to 0.754 on that sample, while ss_cold samples read Q 0.694 to 0.718
     - Q rose 4% from ss to ff. The doublets' gate capacitance is near half
       of C1 and does not follow the MIM corner, while C2 was MIM but for
       the ADC's 1 pF. Re-centring C1 alone could not hold both ends, since
       the Q spread of the corners and of mismatch together is wider than
       the cutoff row allows after the trim's resolution.
     - Three gate-oxide capacitors (nfet_01v8 10/12.5) on each output in place
       of 14 MIM units of C2, so both integrating nodes carry the same share
       of capacitance that does not follow the MIM corner, and C1 of 6
       units. The Q ratio of ff_hot to ss_cold fell from 1.062 to 1.011
       (bench core_ac on the schematic).
   * - The first assembled core failed LVS with n1n joined to vss
     - A metal3 stub coming down from the capacitor array met a vss stub
       coming up from a transconductor at the same x.
     - The assembly moves the array in 0.25 um steps from the row's centre
       until no stub of the array meets one of the row.
   * - LVS found every sense tap joined to vss once the tap capacitors were
       drawn
     - The MIM generator brings the bottom plate up to metal4 on one side of
       the unit, and the top-plate strap crossed it.
     - The tap units are mirrored, so their straps leave on the other side.
   * - The master's transconductor with its top sources at 36/2 and its
       sinks at 6/4 (the slaves' W/L on four times the area) held its
       outputs 180 mV under vcm, and the trim bench refused the point
     - The kit's thresholds depend on L: at the bias line of the 18/1
       replica a 36/2 top source carried 27% less current and a 6/4 sink
       28% more, beyond the common-mode loop's range.
     - Each side's top sources became a stack of two 1 um devices, which
       keep the replica's threshold.
   * - The first stacked master held its outputs at 0.196 V
     - The edit that wrote the stacks dropped the cmfb diode, so the
       common-mode loop had no mirror.
     - The diode is back; tests/test_master_replica.py now requires every
       device of the slave in the master.
   * - A stack of two 324/1 top sources gave 3.2% to 4.3% less current than
       the nine 18/1 units that it replaces, and stacked sinks gave +6% at
       ss to -2% at ff
     - The upper device of a stack sits in triode and takes part of the
       lower one's gate drive; the sinks work near their triode edge, where
       a stack's current follows the corner.
     - The top stacks are 337.5 um wide (75 of the slaves' 4.5 um fingers),
       within 0.8% of the slaves' current at three corners; the sinks stay
       the slaves' own.
   * - With the core extracted and the master's top sources stacked, the
       typical corner trimmed to code 15, and the trim-range budget ran 1.2
       codes short at the slow end with 1.9 codes spare at the fast end
     - k = 0.268 had centred the range on the schematic; the extraction
       shift and the master's change moved the centre.
     - k = 0.256 (middle leg 40.0 um): the typical corner trims to code 13
       again and the budget closes at both ends (design review, trim-range
       budget).
   * - make crossings found 43.9 mV of headroom (row headroom_margin, at
       least 50 mV) at ff devices, 85 C and 1.62 V with res and cap low
     - The p-cascodes' Vds falls with the lvt threshold at ff and hot, while
       the output swings up to 1.125 V at vcm 1.05 V; the top sources kept
       75 mV to 125 mV there.
     - The vbpc diode (xpcdio in the bias) went from 5.5 um to 6.2 um,
       which moves about 11 mV from each top source's Vds to its
       p-cascode: 58.0 mV at that crossing, 63.8 mV least over the five
       corners (ss_hot). The crossing became a corner of the sign-off
       configuration (ff_hot_lowvdd). A trial at 7 um gave the cascodes 71
       mV there but left the top sources 53 mV at ss_hot.

   * - Row headroom_margin read 38.6 mV at ff devices with res and cap
       high, 1.62 V and 85 C, a crossing that the earlier crossings run,
       made at 1.98 V for ff devices, had not reached
     - The trim lands on code 20 there, and the vbpc diode (l = 1 um) does
       not follow the p-cascodes' threshold (l = 0.35 um) from ss to ff, so
       the top sources kept 108.6 mV while the p-cascodes had 38.9 mV.
     - Four tracking biases lost more at -20 C than they won (design
       review, section 7.3). The diode went from 6.2 um to 7.0 um, and the
       crossing became the sign-off corner ff_rchigh_hot_lowvdd.
   * - Row pd_wakeup read its window's end (25 us) at ss_cold and ss_hot
     - The output common mode settles 19.5 mV and 10.3 mV above vcm there,
       outside the row's 10 mV, with or without a power-down. It is the
       static offset of the core's common-mode amplifiers.
     - Not mended. A sink replica, a tail replica and both, in the bias,
       left a 30 mV to 40 mV spread over the corners (design review,
       section 7.1). Listed in signoff/pending.
   * - Row supply_rejection read 33.9 dB to 41.1 dB on the mismatch samples
       against 40 dB
     - The output common mode follows the supply at 1 MHz, where the
       common-mode loops have little gain, vctl moves with the error
       amplifier's pfet output stage, and mismatch turns both into a
       differential output.
     - Not mended. Capacitors on the bias lines and on vctl did not help
       (design review, section 7.2). Listed in signoff/pending.
   * - The function bench's tones started with vctl 12% from its final
       value after the added power-down pulse
     - vctl restarts from zero at the release (4.7 us), and needs 3.2 us
       to 4.8 us, so 8 us was too early.
     - Tones from 10 us; vctl_settle_us and vctl_drift_pct show the loop
       settled on every run.
   * - A trial row of the bank switches and drivers, drawn as multi-finger
       devices of l = 0.15 um, left half of every device's gates open and
       failed Magic's metal1 width and spacing rules
     - Below the length that fits a row of gate contacts, the kit's
       generator alternates each finger's contact between the top and the
       bottom of the device, and the rows join gates over the top contacts
       only.
     - The switches and drivers are drawn as single fingers (two of 12 um
       for each switch, four of 10 um for each driver nfet), which LVS
       merges into the schematic's devices.
   * - In the same trial the mode input bw5 was joined to vdd
     - The vdd strap of a pfet ran at the height of the gate stub of the
       0.5 um wide buffer nfet beside it.
     - That nfet ends the row, so no other device's strap passes over it.
   * - The first drawn banks failed DRC: capm.11 in Magic (MIM 0.74 um from
       other metal3, at least 1.34 um), capm.2b in KLayout between the banks
       and the fixed array, and met3.3d beside the middle column
     - At the fixed array's 12.4 um column pitch each MIM stands 0.74 um
       from the next column's bottom plate, which in the banks is another
       net. The banks stood 1.0 um from the fixed array, and the widened
       plate of the middle column was 0.38 um from its neighbours.
     - Bank columns at a pitch of 13.1 um, the columns beside the middle
       one 0.8 um further out, and 1.5 um between each bank and the fixed
       array.
   * - Row function read 19.9 dB at ff_hot on the schematic, both before
       and after the function bench changed mode, against 22.3 dB on the
       extracted core in CI
     - The row is taken at the reset code, where ff_hot with res and cap
       low has the highest untrimmed cutoff, and the schematic core lacks
       the wiring capacitance that lowers it by 5.4% to 6.0% (row
       extraction_shift).
     - None needed in the circuit. The row is judged on the extracted core,
       where the whole CI run at commit a8f95b0 read 22.3 dB at ff_hot.
   * - Trim code moved from 13 to 15 at tt in the first sizing of the
       banks (scratch runs on the extracted core of commit 7669a50 with the
       banks as schematic devices)
     - The off banks leave capacitance on the nodes in the 10 MHz mode:
       the gate-oxide bank in deep depletion keeps 18% of its oxide
       capacitance, and the MIM banks' bottom plates and switch junctions
       add their own, about 4% of each node. A moved code costs headroom in
       the bias at ss_hot.
     - The fixed C1 units shortened from 10 um to 8.4 um and the fixed
       gate oxide from three fingers of 12.5 um to two of 10.4 um a side,
       so the codes stay 13, 20 and 7.
   * - Q of the 5 MHz mode read 0.720 at tt and 0.731 at ss_cold on the
       first drawn banks, against 0.702 and 0.700 in the 10 MHz mode
     - The wiring between each C1 bank unit's plates adds about 0.25 pF to
       the bank, so C1 more than doubled with bw5 high.
     - C1 bank units 9 um long instead of 10 um: Q 0.700 at tt, 0.713 at
       ss_cold and 0.689 at ff_hot in the 5 MHz mode.

2. Benches and tools
====================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The noise bench stopped with a sweep that did not reach 20 MHz
     - A 50-point-per-decade grid from 10 kHz ends at 19.95 MHz.
     - The sweep runs to 25 MHz and the integral stops at 20 MHz exactly.
   * - Start-up of the error amplifier from an initial condition looked
       settled when it was not
     - A .ic holds the node through the operating point only.
     - Start-up runs release vctl at time zero and judge the whole record.
   * - alter on a source had no effect after reset
     - reset restores the deck's values.
     - alterparam before reset, and alter after it.
   * - Vectors of an earlier plot could not be read by name
     - ngspice looks up vectors in the current plot only.
     - Loop-gain decks name the plot, {$plot}.vector.
   * - The first cmfb deck printed an empty pm_deg and one name for every
       loop's measurements
     - Vectors made with let after op are lost when ac makes new plots, and
       a failed meas keeps its old value.
     - Counters are control variables (set), and each loop's measurements
       have their own names.
   * - A > in a control let wrote a file
     - The control language takes > as output redirection.
     - gt in place of >.
   * - Single-OTA sweeps in plain ngspice showed HD3 of -41 dBc at the cold
       corners, which the filter benches never showed
     - Plain decks ran without the kit's ngbehavior=hsa, which sets how
       multi-finger devices are modelled, while signoff and the project's
       Python session set it.
     - Block decks run with signoff's own start-up settings.
   * - Two runs of one bench at once overwrote each other
     - Each bench has one run folder.
     - One run of a bench at a time, or a separate --out folder.
   * - The loop and cmfb benches printed "Dynamic gmin stepping failed" at
       every corner and measured around whatever point the solver found
     - No nodesets and no check of the operating point.
     - Nodesets on vctl, the master's outputs and the signal nodes,
       gminsteps=0, and windows on vctl (0.5 V to 1.0 V) and on the master's
       common mode (50 mV), outside which the bench gives no figure.
   * - A nodeset of vbp at vdd - 1.1 V fixed ff_hot but broke ss_cold and
       ff_cold
     - vdd - vbp runs from 1.03 V hot to 1.17 V cold.
     - Not used.
   * - The loop bench read a margin of 254.8 deg with the error amplifier's
       inputs swapped
     - Positive feedback at dc reads as a margin above 180 deg.
     - The bench fails when the loop gain at dc has the wrong sign.
   * - A word in a foreach list of the cmfb deck voided the run
     - The control language reads it as a vector name.
     - A numeric sentinel.
   * - Offsets over 30 seeds moved by up to 15% between candidates of nearly
       the same circuit
     - Adding or removing an instance shifts the kit's random sequence.
     - Offsets compared over 200 seeds.
   * - The cmfb deck stopped with an unknown subcircuit core_capacitors once
       the core became a listed cell
     - signoff includes the cells that a deck uses, and the deck uses the
       capacitor array but not the core.
     - core_capacitors has a file of its own and is a listed cell.
   * - LVS of the drawn core refused the schematic
     - The schematic core held its estimated wire loads as ideal
       capacitors.
     - The loads left spice/core.spice with the layout. The extraction
       bench puts them back into its schematic reference only.
   * - The headroom bench read -84.7 mV at ss_cold once the master's top
       sources were stacked
     - It judged the stacks' source-side devices, which work in triode by
       design.
     - The bench leaves out exactly those two devices, checks that it
       found them, and judges each stack on its drain-side device
       (tests/test_master_replica.py).
   * - The trim register's outputs stayed unknown in the function bench
     - ngspice starts every input of d_cosim at 0 with no event, so a rst_n
       held low from time zero gives Icarus no falling edge, and the
       edge-triggered asynchronous reset never acts.
     - rst_n is read against half the supply with a band of 0.1 V each
       way. It is unknown while the supply is off and falls to 0 as the
       supply comes up. The other pins keep one threshold, because Verilog
       counts 0 to x to 1 as two edges.
   * - The function bench printed its passband amplitude in volts under
       the name passband_mv
     - The deck echoed the amplitude without scaling it.
     - Scaled by 1000.
   * - The netlist reader cut include paths that start with $ROOT
     - It took every $ as the start of a comment.
     - A $ starts a comment only before white space, as in ngspice.
   * - A register that never latches a whole word would have passed the
       function bench
     - Its only whole word was the reset code 13.
     - The bench writes code 12 first, checks it after the partial word,
       then writes 13.

   * - Rows pd_current_tt and pd_current were not judged: signoff took
       0.008 uA for a figure missing its unit's prefix
     - A leakage of a few nA printed in uA against a 10 uA limit looks
       like a unit slip to signoff's check.
     - The bench prints current_na, and the rows are 1000 nA and 10000 nA.
   * - The power-down decks' measures gave no value
     - ngspice's define does not take a vector expression such as
       i(vmacro) as an argument, and vectors made with let in one tran
       plot are not seen after reset and a second tran.
     - Plain let expressions, and the first run's figures carried to the
       second plot as variables (set, then $name).
   * - A trim run at tt with signoff sim and no --samples ran every
       mismatch sample at every supply and temperature point, on all
       cores
     - The rows that have samples run them unless --samples 0 is given.
     - Trial runs name one point with --at and give --samples 0, or 2
       with -j 2.

   * - The loop and cmfb benches read the same margins in the 5 MHz mode
       as in the 10 MHz mode at ff_cold and ff_hot
     - At 1.98 V their operating points fail source stepping and end in a
       transient operating point, which takes each source at time zero.
       vbw5's PWL still started low, although alter had set its dc value
       to vdd, so the banks stayed off.
     - The mode is set by alterparam bw5_level and reset, so the PWL starts
       at the mode's level, and both decks check bw5 at the pin after each
       operating point.
   * - The first mode_switch deck read a 0.5% phasor error in one cycle of
       a settled record
     - A window from t0 to t0 + period held 199 or 201 of the linearized
       samples, as the comparison fell on either side of an edge, so the
       demodulation was not coherent.
     - Window edges fall on the midpoints between samples.
   * - The noise bench stopped with a NameError after the hd3 bench's level
       search was rewritten
     - The rewrite replaced the text from the hd3 helpers up to run_noise
       and took the noise bench's own helper with it.
     - The helper is restored; the noise bench runs in both modes.

3. Model
========

Each failure below was seen while the model bench was built. The table
gives the cause and the change that removed it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The model's operating point failed with NaN at every node
     - OpenVAF's pow of a negative input is NaN, and the fifth-order term
       used pow(vin, 4).
     - The term is written as repeated products.
   * - NaN again during ngspice's source stepping
     - The error amplifier's tanh was divided by a rail span taken from the
       supply pin, which is zero at the start of stepping.
     - A straight line bent onto the rails with softplus, with no division
       by the supply.
   * - Model cutoff 1.7% to 2.2% low at tt, Q 0.690 against 0.700
     - The output conductance was divided by one step instead of the whole
       swing of two steps, so go was doubled (13.3 uS at node 1 against
       the core's 7.0 uS).
     - Corrected. The bench now holds the core's node conductances against
       the transconductors' go within a factor of 1.5.
   * - Transient stopped on a time step too small, with refp running away
     - The master's feedthrough fed mp and mn, which had no capacitance, so
       the equations had no stable solution.
     - The master's outputs carry ota_master's measured output capacitance.
   * - A pole-only fit of the transconductor missed its -2.8 deg at 10 MHz
     - The doublet's large devices feed the fold nodes through their
       gate-drain capacitance, opposite in sign to the gm current (a
       right-half-plane zero near 150 MHz to 200 MHz).
     - gm/(1 + s/p) - s cf, with cf about 0.17 pF to 0.19 pF, fitted within
       2% up to 60 MHz.
   * - The planted 1:4 doublet gave no model figure in the CI run at
       8bc3b99, so signoff's faults check did not count it as caught
     - The patch changed the schematic cell alone, and the extracted core
       kept its 1:8 doublet. The model bench's check of the core's node-1
       conductance against its transconductors then stopped the run
       (-79 uS against 5 uS).
     - The slip is drawn in the layout too (layout/ota.tcl), and the fault
       lays the core out again (build = "make layout"). In a scratch copy
       the core passed LVS, and the model bench at tt read -32.7 dBc
       against -36 dBc, with the model 0.94% from the transistors.
   * - The model bench stopped on its core deck once bw5 was added to the
       core and the top cell
     - The deck still instantiated the core with its former ports, so the
       node-1 ports that the bench appends fell one place short.
     - The core deck and the model deck name bw5, and tests/test_model.py
       holds each deck's ports against the cell's and the Verilog-A
       module's.
   * - With the banks as plain capacitances, the model's 5 MHz cutoff read
       up to 1.43% above the transistors' (ff_hot_lowvdd, code 31 on the
       schematic), more at higher codes
     - Each bank reaches vss through its switches (19 ohm to 45 ohm for the
       C1 bank and 10 ohm to 21 ohm for the C2 banks over the corners),
       whose loss grows with frequency and lowers the cutoff.
     - Each bank is a capacitance in series with a resistance, fitted from
       the change of the node admittance at 5 MHz between the modes. The
       error fell to 0.67% at most (ff_hot_lowvdd, code 31), the same as
       the 10 MHz mode's there.

4. Trim register and flow
=========================

Each failure below was seen in the logic or flow bench. The table gives
the cause and the change that removed it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The routed block came out at 66% use, with 137 delay buffers (about
       7 ns) on sle
     - The clock tree builder took the sle data pins (the shift register's
       load select and the count clear) for macro sinks and padded the tree
       to match them.
     - CTS_ARGS adds -no_insertion_delay. The block is 818 um2 of cells
       and every slack is met.
   * - The testbench passed a register whose reset code was 12
     - The testbench set the register's reset-code parameter to 13 itself,
       which overrode the default under test.
     - The register is instantiated with its own default.
   * - A counter that wraps at 8 would have passed the long-word checks
     - The long words stopped at 12 bits, and a 13-bit word counts as 5 in
       a counter that wraps.
     - Long words run from 6 to 13 bits.
   * - An unconstrained output would have gone unnoticed in the timing
       script
     - OpenSTA's check_setup -verbose returned 1 and printed nothing, even
       with the sdo output delay removed.
     - flow/timing.tcl counts pins without a setup, hold or recovery bound
       itself, and the bench fails if any are found.

5. Drawn blocks and the macro
=============================

Each failure below was seen while drawing the tuning blocks and the macro,
in the block's own sign-off configuration or in a scratch run named in the
row.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Both DRC decks refused the error amplifier's Miller capacitor
       (capm.11)
     - The metal3 under the top plate's via3 came 1.05 um from the
       capacitor's bottom plate, against 1.34 um.
     - The gap is 1.6 um.
   * - LVS of the error amplifier and the bias found shorts (ibias to vss,
       vbpc to vdd) and floating switches
     - With 0.15 um fingers and nf=2 the generator puts the gate contacts
       top and bottom in turn and widens the finger pitch, so the row's gate
       bars missed them.
     - Every short switch is a single-finger device.
   * - The Miller capacitor came out 30 um square, not 47 um
     - The generator clips a MIM at 30 um by default and says so only on
       stderr.
     - The script passes wmax 60 and lmax 60.
   * - Device cells of two blocks took each other's names
     - The generator gives equal devices one shared cell, and a renaming
       step that ran per instance let the last instance's name win.
     - Each shared cell is renamed once, with the block's prefix.
   * - Dummies showed as extra devices in LVS
     - Only a dummy whose gate, source and drain are on one net is dropped.
     - A dummy beside a device that does not sit on a rail is tied to that
       device's net (src, out, diode, first).
   * - The divider's k read 0.160 to 0.338 over -20 C to 85 C with the
       kit's three-pin res_generic_pd, against 0.247 to 0.263 with rpdiff
       (scratch operating points at tt)
     - The thin-oxide wrapper's well diodes have a series resistance of
       about a nanoohm, which ngspice cannot solve, and a redefinition of
       the kit's subcircuit is ignored by ngspice. Magic extracts every
       diffusion resistor with its well as a third pin, so the two-pin
       rpdiff could not match the drawn leg.
     - The outer legs are thick-oxide p-diffusion (res_generic_pd__hv, whose
       wrapper uses the kit's ordinary diode model), which both Magic and
       ngspice take, in series with res_high_po.
   * - The master's stacked top sources could not be drawn with 75
       fingers a device in shared diffusion
     - Shared diffusion (vdd, midpoint, drain, midpoint, vdd) gives the
       fingers in pairs; 76 fingers would lift the stack's W/L 5.6% above
       the slaves' (tests/test_master_replica.py allows 5%).
     - One half group a side ends its diffusion on the drain, the only row
       end without a dummy.
   * - The master's cell came out taller than the slaves' row
     - The stacks' midpoints on drain tracks add 1.1 um a row, and the
       sense network of the master's cell (98.7 um as the slaves' sense
       cell) did not fit beside it.
     - The midpoints ride on metal2 straps across the diffusion, and the
       sense network is drawn on its side under the wide top-source rows.
   * - The p-diffusion legs of the divider were left unconnected in the
       first LVS of the resistors' cell
     - Thick-oxide p-diffusion heads are on Magic's layer mvpdiffc, not
       pdiffc.
     - The script contacts the heads on mvpdiffc.
   * - licon.2 between two generated resistor arrays
     - Overlapping guard rings cut their contacts on different grids.
     - The arrays stand 0.6 um apart with a local-interconnect bar between
       their rings.
   * - A generated cell was saved under its whole path as its name
     - Magic's save with a folder in the name renames the cell.
     - The script changes into the folder and saves the cell by name.
   * - DRC of the macro: dnwell.2 and nwell.7 between the master and the
       core
     - The master stood 4 um from the core, and the two deep n-wells need
       6.3 um.
     - The master stands 9 um from the core.
   * - LVS of the macro split every core port from its track
     - The top cell's tracks stopped 1 um short of the core's pin pieces,
       which are the core's first um.
     - Each track runs onto the pin piece.
   * - The common-mode step bench read no step in its first run
     - surround.spice's step time defaulted to 1 s, after the run.
     - The deck sets the step time; the deck's check of the step at the
       pin caught it.
   * - The vcm source's PWL points ran out of order
     - The step came at 1 us, before the references' own ramp had ended,
       and ngspice only warns.
     - The step comes at 2 us, and tests/test_cm_step_deck.py checks the
       order in every bench that uses the source.
   * - CI ran past 50 minutes once the master was drawn
     - Magic's extraction writes every finger as a device; the master's
       stacks alone gave 300, and transients ran two to four times as long.
     - The benches simulate each extraction with its parallel fingers
       joined (make merged), which signoff checks against the schematic.
   * - A 13 us common-mode step run took over 5 minutes a corner on the flat
       macro
     - The same single-finger netlist, and a window longer than the row
       needs.
     - The merged netlist, and a run that ends 5 us after the edge, past
       the row's 3 us.
   * - The loop and cmfb benches gave no figure once the bias was drawn
     - They read vctl after each ac from the vgs of the bias's replica by
       its schematic name, which the extraction renumbers.
     - Each deck carries a probe gate of its own on vctl.
   * - Row tuning_loop_pm fell to 52.3 deg (bw5 53.1 deg) at ff_cold, code
       0, in the first CI run with every block drawn (61.6 deg before)
     - The drawn master's outputs and fold nodes, and the drawn error
       amplifier, carry more capacitance than their schematics: with the
       master's schematic the margin read 59.5 deg, with the error
       amplifier's 55.3 deg.
     - The Miller capacitor goes from 47 um to 55 um square (4.4 pF to
       6 pF), which read 67.6 deg at ff_cold.
   * - Row pd_wakeup fails at ss_hot on Magic's single-finger netlist, in
       a scratch run at the reset code, where the documents had called it
       met
     - The benches simulate each extraction with its parallel fingers
       joined (make merged). At the slow and fast corners the kit's models
       give a device of nf fingers a slightly different current from the
       same fingers as separate devices, which moves the settled output
       common mode.
     - Not mended. The documents say that joining the fingers is exact at
       tt only, and the row stays in signoff/pending.
