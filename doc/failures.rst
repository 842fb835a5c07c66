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
     - The outer legs call the p-diffusion resistor model (rpdiff) directly.
       Only the diodes' 35 fF and picoamperes of leakage are lost.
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
     - Open. Listed in signoff/pending.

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
