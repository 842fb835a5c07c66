* ------------------------------------------------------------------------------
* rtrim.spice  binary-weighted reference resistor trim
* ------------------------------------------------------------------------------
* Branch n x dG is 16/n segments of 24.0 um in series, so every branch has the
* same head share and temperature coefficient. G0 is about 22.5 dG, which puts
* the typical corner at the reset code 13 and leaves about 8% of conductance
* beyond the codes that the slow and fast corners need with the divider legs
* 15% apart from the reference resistor.
*
* The switches sit at the a end, which the reference drives, to keep their
* channel charge off the master outputs. Each pfet well is tied to a: near vcm
* at ss and 1.62 V only the pfet conducts, and the tie removes its body effect.

.subckt rtrim a b t0 t1 t2 t3 t4 vdd vss

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

xinvp0   pgate0   t0       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xinvn0   pgate0   t0       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xbufp0   ngate0   pgate0   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xbufn0   ngate0   pgate0   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xinvp1   pgate1   t1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xinvn1   pgate1   t1       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xbufp1   ngate1   pgate1   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xbufn1   ngate1   pgate1   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xinvp2   pgate2   t2       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xinvn2   pgate2   t2       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xbufp2   ngate2   pgate2   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xbufn2   ngate2   pgate2   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xinvp3   pgate3   t3       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xinvn3   pgate3   t3       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xbufp3   ngate3   pgate3   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xbufn3   ngate3   pgate3   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xinvp4   pgate4   t4       vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xinvn4   pgate4   t4       vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xbufp4   ngate4   pgate4   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xbufn4   ngate4   pgate4   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* A unit is nfet 2.4 um and pfet_01v8_lvt 3.3 um. The nfet total width must avoid
* 5 um to 7 um, whose ff bin at l = 0.15 has a negative Pclm and stops ngspice.

xswn0    tap0     ngate0   a        vss      sky130_fd_pr__nfet_01v8      w=2.4    l=0.15  nf=1   ad=0.696   as=0.696   pd=5.38    ps=5.38                             $ 1 unit
xswp0    tap0     pgate0   a        a        sky130_fd_pr__pfet_01v8_lvt  w=3.3    l=0.35  nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18                             $ about 1.1% of the branch alone at ss, -20 C, a = 0.85 V
xswn1    tap1     ngate1   a        vss      sky130_fd_pr__nfet_01v8      w=4.8    l=0.15  nf=2   ad=0.696   as=1.392   pd=5.38    ps=10.76                            $ 2 units
xswp1    tap1     pgate1   a        a        sky130_fd_pr__pfet_01v8_lvt  w=6.6    l=0.35  nf=2   ad=0.957   as=1.914   pd=7.18    ps=14.36
xswn2    tap2     ngate2   a        vss      sky130_fd_pr__nfet_01v8      w=9.6    l=0.15  nf=4   ad=1.392   as=2.088   pd=10.76   ps=16.14                            $ 4 units
xswp2    tap2     pgate2   a        a        sky130_fd_pr__pfet_01v8_lvt  w=13.2   l=0.35  nf=4   ad=1.914   as=2.871   pd=14.36   ps=21.54
xswn3    tap3     ngate3   a        vss      sky130_fd_pr__nfet_01v8      w=19.2   l=0.15  nf=8   ad=2.784   as=3.48    pd=21.52   ps=26.9                             $ 8 units
xswp3    tap3     pgate3   a        a        sky130_fd_pr__pfet_01v8_lvt  w=26.4   l=0.35  nf=8   ad=3.828   as=4.785   pd=28.72   ps=35.9
xswn4    tap4     ngate4   a        vss      sky130_fd_pr__nfet_01v8      w=38.4   l=0.15  nf=16  ad=5.568   as=6.264   pd=43.04   ps=48.42                            $ 16 units
xswp4    tap4     pgate4   a        a        sky130_fd_pr__pfet_01v8_lvt  w=52.8   l=0.35  nf=16  ad=7.656   as=8.613   pd=57.44   ps=64.62

* always-on dummy, 29 units for G0
xswnf    tapf     vdd      a        vss      sky130_fd_pr__nfet_01v8      w=69.6   l=0.15  nf=29  ad=10.44   as=10.44   pd=80.7    ps=80.7
xswpf    tapf     vss      a        a        sky130_fd_pr__pfet_01v8_lvt  w=95.7   l=0.35  nf=29  ad=14.355  as=14.355  pd=107.7   ps=107.7

* ------------------------------------------------------------------------------
* Fixed branch
* ------------------------------------------------------------------------------

xrf1     tapf      b         vss      sky130_fd_pr__res_high_po    w=0.35  l=34.6                     $ two in parallel give G0 with the dummy
xrf2     tapf      b         vss      sky130_fd_pr__res_high_po    w=0.35  l=34.6

* ------------------------------------------------------------------------------
* Bit 4, 1 segment
* ------------------------------------------------------------------------------

xr4_1    tap4      b         vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0                     $ about 25.2 kohm with its switch

* ------------------------------------------------------------------------------
* Bit 3, 2 segments
* ------------------------------------------------------------------------------

xr3_1    tap3      chain3_1  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr3_2    chain3_1  b         vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0

* ------------------------------------------------------------------------------
* Bit 2, 4 segments
* ------------------------------------------------------------------------------

xr2_1    tap2      chain2_1  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr2_2    chain2_1  chain2_2  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr2_3    chain2_2  chain2_3  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr2_4    chain2_3  b         vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0

* ------------------------------------------------------------------------------
* Bit 1, 8 segments
* ------------------------------------------------------------------------------

xr1_1    tap1      chain1_1  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_2    chain1_1  chain1_2  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_3    chain1_2  chain1_3  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_4    chain1_3  chain1_4  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_5    chain1_4  chain1_5  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_6    chain1_5  chain1_6  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_7    chain1_6  chain1_7  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr1_8    chain1_7  b         vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0

* ------------------------------------------------------------------------------
* Bit 0, 16 segments
* ------------------------------------------------------------------------------

xr0_1    tap0      chain0_1  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_2    chain0_1  chain0_2  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_3    chain0_2  chain0_3  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_4    chain0_3  chain0_4  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_5    chain0_4  chain0_5  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_6    chain0_5  chain0_6  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_7    chain0_6  chain0_7  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_8    chain0_7  chain0_8  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_9    chain0_8  chain0_9  vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_10   chain0_9  chain0_10 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_11   chain0_10 chain0_11 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_12   chain0_11 chain0_12 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_13   chain0_12 chain0_13 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_14   chain0_13 chain0_14 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_15   chain0_14 chain0_15 vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0
xr0_16   chain0_15 b         vss      sky130_fd_pr__res_high_po    w=0.35  l=24.0

.ends rtrim
