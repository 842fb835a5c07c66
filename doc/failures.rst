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
     - Open. Listed in signoff/pending.
   * - The trim search fails at ff_hot with the p-diffusion legs 15% high
     - The divider ratio k depends on two resistor materials. Moved apart,
       k falls about 9% and code 0 cannot lower the cutoff enough.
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
   * - Two runs of one bench at once overwrote each other
     - Each bench has one run folder.
     - One run of a bench at a time.
