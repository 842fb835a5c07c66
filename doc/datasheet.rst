.. ----------------------------------------------------------------------------
.. datasheet.rst  puktunedfilter datasheet
.. ----------------------------------------------------------------------------

========================
puktunedfilter datasheet
========================

1. Description
==============

puktunedfilter is a fully differential, second-order Butterworth Gm-C
low-pass filter with a 10 MHz cutoff, delivered as a hard macro for SKY130.
It is the anti-aliasing filter ahead of the ADC in ultrasound and
image-sensor receive channels. It runs from 1.62 V to 1.98 V over -20 C to
85 C and drives the ADC's 1 pF sampling capacitance on each side.

Four transconductors and two MIM capacitor arrays form the biquad. A fifth
transconductor, the master, is held at gm = 1/(k R) by a tuning loop, and the
four slaves follow its control voltage. A 5-bit trim of the reference
resistor R, found once in production at 27 C and 1.8 V and held in the trim
register, removes the spread of R, C and the loop's offset. The divider that
sets k is made of two resistor types whose temperature coefficients set that
of k R against the master's own drift, so the held code keeps the cutoff over
temperature.

2. Block diagram
================

The macro contains the blocks below. Each analog block is one hand-written
SPICE subcircuit in spice/, and the trim register is synthesisable
SystemVerilog in rtl/.

::

  inp,inn ──[ core: ota1 ─ C1 ─ ota3 ─ C2 ]── outp,outn ──> ADC (1 pF each side)
                    ota2 (damping), ota4 (feedback)
                         ▲ vctl, vbp, vbpc, vbnc, vbcm, vbns
  refp,refn ──[ master: divider k ─ ota5, rtrim x2 ]──> mp,mn ──[ erramp ]──> vctl
  ibias ─────[ bias ]── vbp (follows vctl), vbpc, vbnc, vbcm, vbns, vbea
  sclk,sdi,sle,rst_n ──[ trim_reg ]── t[4:0] ──> rtrim switches
                                    └─ sdo

The half circuit gives H(s) = gm1 gm3 / (s^2 C1 C2 + s C2 gm2 + gm3 gm4).
With equal transconductances the pole frequency is gm / sqrt(C1 C2) and Q is
sqrt(C1 / C2), so Q = 0.7071 rests on a capacitor ratio. C1 and C2 are the
total capacitances of each node, the ADC load and the drawn core's
parasitics included.

3. Pins
=======

The macro's analog pins and the trim register's pins are given below. In
the product the register's outputs drive t0 to t4, and a test chip may
bring t0 to t4 out to pads.

===========  =========  ======================================================
Pin          Direction  Use
===========  =========  ======================================================
vdd, vss     supply     1.62 V to 1.98 V
inp, inn     input      signal, around vcm
outp, outn   output     to the ADC, 1 pF each side
vcm          input      common mode, 0.95 V to 1.05 V
refp, refn   input      vcm + 100 mV and vcm - 100 mV
ibias        input      10 uA into the macro
t0 to t4     input      trim code from the trim register, reset code 13
vctl         output     tuning control voltage, for observation
pd           input      power-down, CMOS level on vdd and vss, high for power-down
bw5          input      cutoff mode, CMOS level on vdd and vss, high for 5 MHz
rst_n        input      trim register reset, asynchronous, active low
sclk         input      serial clock, rising edge active, 20 MHz or less
sdi          input      serial data, most significant bit first
sle          input      load enable, high between words, rising edge latches
sdo          output     read-back data, most significant bit first
===========  =========  ======================================================

4. Electrical characteristics
=============================

4.1 Characteristics
-------------------

The table below gives each figure at the five corners of the
specification and at the project's own corners ff_hot_lowvdd and
ff_rchigh_hot_lowvdd, from the
sign-off run named in its first line. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C),
ff_hot (1.98 V, 85 C), ff_hot_lowvdd (ff devices, 1.62 V, 85 C) with res
and cap moving with the process (high at ss, low at ff), and
ff_rchigh_hot_lowvdd (ff devices, 1.62 V, 85 C, res and cap high). The source
column says whether a figure comes from the extracted blocks (ext), the
schematic (sch) or the model, and whether it is taken before or after
trim. The extracted blocks are simulated with each transistor's parallel
fingers joined into one device (make merged). Joining the fingers is exact
at tt but not at the slow and fast corners, where the kit's models give a
joined device a slightly different current, so the settled output common
mode and the rows that wait for it read differently on Magic's
single-finger netlist. A dash marks a corner at which the specification
does not set the row. The cutoff is found with the code held from the trim
at 27 C and 1.8 V, and read at 1.62 V and 1.98 V and at -20 C, 27 C and
85 C at the tt, ss_cold and ff_hot corners.

.. include:: generated/characteristics.rst

The response at three corners, on the extracted core after the trim at
27 C and 1.8 V and measured at each corner's own supply and temperature, is
plotted below (response bench, ``make plots``).

.. image:: response.png

The differential output noise density at tt and ss_hot, on the extracted
core after trim, from ngspice's .noise, is plotted below (noise bench,
``make plots``). Its integral from 10 kHz to 20 MHz is the output noise of
the table.

.. image:: noise.png

4.2 Response against the ideal
------------------------------

The trimmed response departs from the ideal second-order Butterworth
(|H|^2 = 1/(1 + (f/fc)^4), fc the measured -3 dB frequency). The table
gives the departure in dB at fc/2, 2 fc, 4 fc and 10 fc at each corner,
positive where the filter attenuates less than the ideal, and the
attenuation itself at 10 fc, from the trim bench on the extracted core after
trim, at each corner's own supply and temperature, in the sign-off run named
in its first line.

.. include:: generated/ideal.rst

The stopband is lifted by the right-half-plane zeros of the input and
second-integrator transconductors (ota1, ota3), whose doublets couple input
to output through their gate-drain capacitance (about 0.27 pF a side
against 347 uS at tt), and the pole Q is 0.64 rather than 0.707, since the
capacitor ratio was centred on the -90 deg point that those zeros pull
down. A neutralising capacitor pair on ota3 has been drawn and run but is
not yet in this design (design review, section 7.4).

4.3 Offset and supply rejection
-------------------------------

The differential output offset and the supply rejection (vdd to the
differential output at 1 MHz) are set by mismatch, so they are given over
the trim bench's mismatch samples, with the ranges of the cutoff and the
gain on the same samples, at ss_cold and ff_hot and every supply and
temperature point, from the sign-off run named in the table's first line.
The rejection does not meet its 40 dB on these samples; design review
section 7.2 gives the path.

.. include:: generated/mismatch.rst

4.4 Power-down
--------------

With pd high every bias line is pulled to the rail that turns its devices
off, vctl is held at vss and the error amplifier's drive is turned off, and
the reference current on ibias is taken to vss. The references and ibias
may stay applied, since a chip shares them between channels. The outputs
and node 1 are then high impedance: no switch is placed in the core, so the
outputs float at whatever the ADC and leakage leave. The trim code is held
by the trim register, which is on the logic supply.

On release vctl starts from zero and the loop brings it back, as at
power-up. The wake-up time is from pd falling to vctl within 0.5% of its
final value with the output common mode within 10 mV of vcm. The output
common mode settles more than 10 mV above vcm at ss_cold with or without a
power-down (design review, section 7.1), so the wake-up row is not met
there. At ss_hot the row is met with the fingers joined and fails on Magic's
single-finger netlist, where the output common mode settles more than
10 mV above vcm. Section 4.1 gives the row's figure and the supply current
in power-down at each corner. The table below gives the return against the
common mode's own settled value, the settled common-mode error, and the
wake-up of the function bench (whole circuit with the register, powered
down for 0.5 us once the code is latched), from the run named in its first
line, on the extracted core.

.. include:: generated/wakeup.rst

4.5 The 5 MHz mode
-----------------

With bw5 high the cutoff is 5 MHz. The master, its reference resistors and
the tuning loop do not change with the mode, so gm stays where the loop
holds it, and switched banks double both node capacitances of the core.
The C2 bank holds MIM units equal to the fixed C2's MIM and gate-oxide
capacitors for all the rest of C2 (the gate oxide of the doublets and of
the fixed C2, the ADC's 1 pF, junctions and wiring), which have no corner,
so the ratio of the two cutoffs does not follow the MIM corner. The C1
bank is MIM alone, which moves Q of the 5 MHz mode by about 2% at the MIM
corners and the cutoff by less than 0.3%. Each bank is tied to vss at its
own end by an nfet switch. In the 10 MHz mode the MIM banks' bottom plates
float and the gate-oxide bank's channel side is held at vdd, and their
residual capacitance is included in the fixed C1 and C2.

The code that the production trim finds in the 10 MHz mode at 27 C and
1.8 V holds the 5 MHz cutoff too, so the trim procedure is unchanged and
runs once. Section 4.1 gives the 5 MHz rows at each corner (marked "5 MHz
mode"), read with that code. The mode may be changed while the filter runs
(row mode_switch) and holds through a power-down. The ADC's own
capacitance enters both modes alike: 10% off its 1 pF moves the 5 MHz
cutoff by 0.6% against the 10 MHz one.

A mode change switches about 10 pF a side onto or off the outputs, which
steps the output common mode until the common-mode loops restore it. The
table below gives the mode change each way while the filter runs at the
reset code (bench mode_switch, to the output common mode within 10 mV of
vcm and a 20 mV tone at the new cutoff within 1% of its final phasor), the
peak of that step, and the change in the function bench, from the run
named in its first line, on the extracted core.

.. include:: generated/mode.rst

5. Trim procedure and register
==============================

5.1 Procedure
-------------

The tester writes a code, waits for the loop, applies a 10 MHz tone through
the 1 kohm source and measures the output phase against the input by a
least-squares sine fit over whole cycles. A phase above -90 deg means the
cutoff is above 10 MHz. Five successive-approximation steps give the
bracketing code, and a sixth measurement picks the neighbour nearer
-90 deg. A search that ends at code 0 or 31 with the phase still on the
wrong side fails. The code is found at 27 C and 1.8 V and then held in the
trim register. The trim bench runs this search on the extracted core at
every corner and on three mismatch samples at ss_cold and ff_hot.

The reference resistance at code 31 is 33.6% below that at the reset code
13, and at code 0 it is 57.8% above (rtrim bench, schematic).

5.2 Trim register
-----------------

The trim register holds the 5-bit code that switches the reference
resistor's binary branches. It is written and read back through a
three-wire serial port, and an asynchronous reset loads code 13, the design
value. Only the held code drives t0 to t4, so a word being shifted never
reaches the branches. The register's state is given below.

==============  ====  ===========  ==============================================================
Register        Bits  Reset        Function
==============  ====  ===========  ==============================================================
Held code       5     13 (01101)   drives t4 to t0, loaded only from a whole word
Shift register  5     13           takes sdi while sle is low, loads the held code on an sclk
                                   edge while sle is high, bit 4 is sdo
Bit count       3     0            rising sclk edges since sle fell, up to 7, held at 0 while sle
                                   is high
==============  ====  ===========  ==============================================================

A write takes five rising sclk edges with sle low, and sle and sdi change
on falling sclk edges. The tester drives sle low, presents bit 4 first,
clocks five bits and raises sle with sclk low. The word is latched only if
exactly five rising edges came while sle was low, so a short word, a long
word or a glitch inside a word leaves the held code unchanged. sclk edges
while sle is high never change the held code.

For read-back, one sclk pulse is given while sle is high, which puts bit 4
of the held code on sdo. sle is then driven low and sdo is sampled before
each rising edge, bit 4 first. Four edges followed by a rising sle read the
code without writing, and five edges write a new word while the old one is
read. After reset, sdo shows bit 4 of code 13 without a load pulse. Reset
is released with both clocks idle.

The register is synthesisable SystemVerilog (rtl/trim_reg.sv). Its
testbench in Icarus (tb/trim_reg_tb.sv, logic bench) writes and reads back
every code, checks the reset code after a reset at power-up, between words
and within a word, and checks that words of 1 to 4 and 6 to 13 bits and
sclk glitches of 2 ns, 0.5 ns and 0.1 ns between words leave the held code
unchanged. A model of the five branches checks the relative conductance at
every latch, and a monitor flags any change of t0 to t4 that is not a latch
of a whole word or a reset. The flow bench takes the register through the
kit's stock OpenROAD flow for sky130hd to a routed block with sclk at
20 MHz, and times it at the slow and fast corners with a 5% derate. Both
benches' figures are in section 8.

6. Layout and area
==================

The macro is drawn in Magic from the kit's device generators, one script a
block (layout/core.tcl, master.tcl, erramp.tcl and bias.tcl, with the files
they source), and the top cell (layout/puktunedfilter.tcl) joins the four
blocks. The biquad core stands on the right: four transconductors with their
CMFB sense cells in a row, and the C1 and C2 array above a channel of
metal4 tracks, one a net, with the C1 bank and the mode buffer on its left
and the C2 banks, their switches and drivers and the fixed gate-oxide
capacitors on its right. The master stands at the left end of the
transconductor row, level with it, with its divider and trimmed resistors
beside its transconductor. The error amplifier and the bias stand above the
channel, upside down, so that their pins face it. The core's tracks run on
over the blocks to the macro's left edge, with one more track for each net
that the core does not carry, and every pin is on its track's metal4 at
that edge.

The areas are given below. The banks fill the spaces beside the core's
array, so the tuning blocks stand beside the core, and the macro is about
twice the core's area.

====================  ====================  ==========
Cell                  Size                  Area
====================  ====================  ==========
Macro                 774.4 um x 283.5 um   219,500 um2
Core                  396.9 um x 283.5 um   112,495 um2
Master                368.5 um x 96.3 um    35,500 um2
Error amplifier       110.1 um x 90.8 um    10,000 um2
Bias                  42.1 um x 82.0 um     3,450 um2
Trim register         given below           (stock flow)
====================  ====================  ==========

Each block passes DRC in Magic and in the kit's KLayout deck and LVS by
netgen in its own configuration, and so does the macro
(signoff/puktunedfilter_macro.toml), whose LEF is checked against the
layout. Every bench of the filter's sign-off simulates each drawn block's
capacitance extraction, with the top cell's schematic around them, and the
macro's configuration simulates the whole macro extracted flat, tracks
included. Each extraction is simulated with the parallel fingers of every
transistor joined into one device (make merged), which signoff matches
against the schematic. At the reset code the untrimmed cutoff of the extracted blocks lies
8.1% below the schematic's with its former estimated wire loads, and that of
the flat macro 9.0% below (both at tt, before trim; the tables of section 8
give every corner). The trim takes both up.

The matching drawn is given below.

=========================  ====================================================================
Devices                    Arrangement
=========================  ====================================================================
Input doublet              each pair in its own isolated p-well inside one deep n-well, bulk
                           tied to the pair's common source, the single unit's two fingers at
                           the centre of the eight-unit device's sixteen
Tails, top sources, sinks  one row each, the two sides interleaved a b b a, a dummy finger at
                           each row end
Master transconductor      the slaves' rows at the slaves' heights, in their order and
                           orientation; its stacked top sources in the slaves' two top rows,
                           151 fingers a row, the sides in one common centroid
C1 and C2                  one 9 by 9 array of 0.2 pF units in a ring of dummies, the p side the
                           mirror of the n side, every net's centroid at the array's centre
Sense resistors            40 series segments of 50 um, the two resistors interleaved a b b a,
                           a dummy segment at each end
C1 and C2 banks            one array each, columns D P N N D P P N D, so the two sides mirror
                           each other about the middle column, a ring of dummies, each column
                           on its own bottom-plate strip
Gate-oxide bank            one seven-finger device a side beside the fixed C2's two fingers
Trimmed resistors          the two copies' 62 unit segments in one array, interleaved a b b a,
                           each bit's segments spread along it, a dummy at each end; the
                           switches of both copies in one row with a dummy at each end
Divider                    the two outer legs side by side about the middle leg
Error amplifier            input pair with its dump devices in one row about one centroid, the
                           mirror loads cross-coupled over two rows, bias copies together with
                           dummies
Bias                       the 2/2 units, the 8/2 tail replicas and the 18/1 top-source units
                           each in one row with their copies, dummies at the ends
=========================  ====================================================================

The trim register is a block of its own, placed and routed by the stock flow
(818 um2 of cells, 13 flip-flops), with its abstract written by that flow.
Both abstracts are given below (doc/generated/abstracts.rst, written by
doc/abstract_table.py from the run named in its first line). The
register's outputs trim[0] to trim[4] are wired to the macro's t0 to t4 at
its left edge, on metal4, by the level above; both are CMOS levels on vdd
and vss.

.. include:: generated/abstracts.rst

The macro is shown below (``make plots``).

.. image:: layout.png

7. Model
========

The system model (model/puktunedfilter.va) is a Verilog-A module with the
macro's ports, compiled by OpenVAF (``make model``) and loaded by ngspice.
It is continuous in time and can stand in for the macro in a deck. Its card
holds at one corner only, and the model bench fits it afresh at every
corner from block simulations of that corner, on the same netlists that the
other benches simulate.

Each transconductor is gm(vctl) with its output conductance, one parasitic
pole, a feedthrough capacitance from input to output and odd-order terms.
A transconductor's current into its positive output is gm x - cf d(vin)/dt,
where x is vin (1 + a3 vin^2 + a5 vin^4) through the pole. The core's nodes
carry C1 and C2 as the filter sees them, the drawn core's parasitics
included, and the ADC's 1 pF is the testbench's. With bw5 high each node
also carries its bank, a capacitance in series with the switch's
resistance, whose conductance follows bw5 smoothly. The master holds
gm = 1/(k R(code)) through the error amplifier's gain, offset and pole,
and the trim pins set R through smooth functions of their voltages. The
parameters and the block simulations that give them are listed below.

=======================  ==================================================================
Parameters               Block simulation at the corner
=======================  ==================================================================
gm against vctl          ota and ota_master with the bias cell, outputs held, vctl swept
Output conductance       the same, outputs moved 0.5 mV each way
Pole and feedthrough     short-circuit transconductance from 1 MHz to 60 MHz
a3 and a5 of the slaves  differential DC sweep to 200 mV, odd polynomial
a3 of the master         gm at 0.5 mV and at the master's own drive
k and divider load       the master cell at code 13
R against code           rtrim, operating point at all 32 codes, fitted within 0.2%
Error amplifier          erramp under its real load: balance input, slope and -3 dB pole
C1, C2, input load       extracted core, node admittances at 10 MHz with the other nodes held
Banks of the 5 MHz mode  the same at 5 MHz with bw5 high, and the change from bw5 low
Fitted control voltages  master cell with held outputs, balance at codes 0, 13 and 31
=======================  ==================================================================

The model's cutoff is held against the transistors' own untrimmed cutoff
at codes 0, 13 and 31, simulated by the same bench on the extracted core at
the corner's supply and temperature (rows model_cutoff and model_hd3 of
section 4). Row bw5_model_cutoff holds the same comparison in the 5 MHz
mode. The model then runs the whole 32-code table and a record of 64
cycles of a 2 MHz tone at 300 mVpp differential output, at the code whose
model cutoff is nearest 10 MHz. The first plot below gives the model's
untrimmed cutoff at every code with the transistors' points, and the second
gives the harmonics of the long record at tt and ss_hot (model bench,
``make plots``).

.. image:: model_code.png

.. image:: model_hd3.png

The model has no noise, and the core's coupling capacitance between node 1
and the output (under 0.01 pF at tt) is left out.

8. Runs behind the figures
==========================

Every figure of sections 4 to 7 comes from ngspice 45, Icarus 13 or
OpenROAD, run by ``signoff`` through the benches listed below. The table of
section 4 and the bench times below are generated by doc/datasheet_tables.py
from one whole sign-off run (``make test`` in ``.ci/run``), named in each
table's first line. The plots come from ``make plots`` at the commit named
in the README.
Every bench that holds a drawn block (the core, the master, the error
amplifier, the bias) simulates its capacitance extraction from Magic, with
the top cell's schematic joining them, and the benches of the macro's
configuration simulate the whole macro extracted flat. signoff's own table
labels the figures "on the schematic" where any cell of a bench is a
schematic (the core's capacitor arrays and the transconductor cell, listed
for the benches that simulate them alone). The run folders' netlists show
the extracted blocks.

=============  ===========================================================  ==========================
Bench          Does                                                         Netlist and trim state
=============  ===========================================================  ==========================
trim           searches the code at 27 C and 1.8 V, then reads the          ext, after trim
               response at the point under test in both modes
divider        the same, with the divider's p-diffusion legs 15% off        ext, after trim
hd3            trim, then a 2 MHz tone at 300 mVpp differential output,     ext, after trim
               and a 1 MHz tone with bw5 high
noise          trim, then .noise from 10 kHz to 20 MHz in both modes        ext, after trim
headroom       trim, then Vds - Vdsat of every saturated device             ext, after trim
function       whole circuit and trim register from power-up in the 5 MHz   ext, reset code written
               mode, one 0.5 us power-down, a change to the 10 MHz mode,    through the register
               1 MHz and 50 MHz tones
loop           tuning loop gain broken at vctl, codes 0, 13 and 31, both    ext, codes fixed
               modes
startup        vctl from zero, from vdd and with late references            ext, reset code
cmfb           common-mode loop gain of each core transconductor, both      sch copy of the core
               modes
cm_step        20 mV steps of vcm with the inputs and of the supply, each   flat macro, reset code
               in its own run, output common mode (macro's configuration)
power          supply current over a transient, both modes                  ext, reset code
rtrim          master resistance at codes 0, 13 and 31                      sch
extraction     untrimmed cutoff, extracted blocks against schematic; in     ext and sch, before trim
               the macro's configuration the flat macro against schematic
model          block simulations, model fit, model runs, transistor         model and ext, untrimmed
               cutoff at codes 0, 13 and 31 in both modes, a power-down
               in the model
pd             supply current with pd high, from power-up and from          ext, reset code
               running, last 10 us of a transient
wakeup         release of pd after power-up in power-down and after a       ext, reset code
               3 us power-down while running, both modes
mode_switch    bw5 toggled while running, each way, with a tone at the      ext, reset code
               new cutoff
logic          Icarus testbench of the trim register                        RTL
flow           stock OpenROAD flow of the trim register, sky130hd           routed block
=============  ===========================================================  ==========================

The trim register's figures from the same run are given below. The slack is the
least of setup, hold, recovery and removal over the slow corner
(ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C) of the kit's
standard cells, with a 5% derate and the flow's extracted parasitics at
the nominal RC corner, which is the only one that the platform's
extraction rules hold. The violations are the detailed router's DRC
count and the nets that check_antennas flags. The logic bench's checks
run the RTL in Icarus.

.. include:: generated/flow.rst

The figures of the macro's configuration from the same ``make test`` are
given below, at each corner, on the whole macro extracted flat at the reset
code. The common-mode step's overshoot misses its row (design review,
section 9.4, and signoff/pending).

.. include:: generated/macro.rst

The time of each bench's runs in the same sign-off run, from the run
folders' file times, is given below. The runs share 8 cores, and the
README gives the time of the whole run.

.. include:: generated/bench_times.rst
