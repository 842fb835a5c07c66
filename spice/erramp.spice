* ------------------------------------------------------------------------------
* erramp.spice  two-stage Miller error amplifier
* ------------------------------------------------------------------------------

* Every nfet_01v8 w=2 l=2 with its gate at vbea is a copy of the bias unit
* and carries 10 uA. The amplifier draws two such units (20 uA).

.subckt erramp inp inn out vbea pd pdb vdd vss

* ------------------------------------------------------------------------------
* input stage
* ------------------------------------------------------------------------------

* tail, one unit
xtail    src   vbea  vss   vss sky130_fd_pr__nfet_01v8     w=2   l=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* input pair, near weak inversion for a low input floor
* Only a quarter of each side's current reaches the mirror, and the rest is
* dumped into vdd. That sets Gm near 25 uS without source degeneration, so
* the tail's mismatch moves only the common mode and the mirror's mismatch is
* divided by the pair's own gm. The input offset is 2.2 mV sigma at ss_cold,
* against 10 mV with split tails and a 57 kohm degeneration resistor.
xin_n    diode inn   src   vss sky130_fd_pr__nfet_01v8_lvt w=20  l=1   nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xin_p    first inp   src   vss sky130_fd_pr__nfet_01v8_lvt w=20  l=1   nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xdump_n  vdd   inn   src   vss sky130_fd_pr__nfet_01v8_lvt w=60  l=1   nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06
xdump_p  vdd   inp   src   vss sky130_fd_pr__nfet_01v8_lvt w=60  l=1   nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06

* mirror load at 1.25 uA, square and long for matching at a low gm
xload_n  diode diode vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=3.5 nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xload_p  first diode vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=3.5 nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58

* ------------------------------------------------------------------------------
* output stage
* ------------------------------------------------------------------------------

* The drive runs at a lower current density than the loads, which leaves a
* systematic offset of -0.7 mV (ss_cold) to -1.5 mV (ff_hot). The trim
* absorbs it.
xdrive   out   first vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74
xsink    out   vbea  vss   vss sky130_fd_pr__nfet_01v8     w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* compensation
* ------------------------------------------------------------------------------

* The nulling resistor (about 23 kohm) is 2.6 times 1/gm2 (gm2 115 uS) and
* puts a left-half-plane zero below the output pole that the 3 pF load sets.
* Its lead returns the phase that the dump devices' gate capacitance and the
* slower mirror take at the tuning loop's crossing (1.7 MHz to 3.6 MHz).
xnull    first zero  vss   sky130_fd_pr__res_high_po w=0.69 l=48
xmiller  zero  out   sky130_fd_pr__cap_mim_m3_1 w=55 l=55     $ 6 pF; 4.4 pF (47 um) left 52.3 deg at ff_cold, code 0, with the master drawn, whose fold nodes carry more capacitance than its schematic

* ------------------------------------------------------------------------------
* power-down
* ------------------------------------------------------------------------------

* The drive's gate goes to vdd, so the switch that holds vctl at zero carries
* no current, and the Miller capacitor is held across the supply.
xoffout  out   pd    vss   vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xoffdrv  first pdb   vdd   vdd sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends erramp
