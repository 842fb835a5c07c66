* ------------------------------------------------------------------------------
* core_banks.spice  switched C1 and C2 banks for the 5 MHz cutoff
* ------------------------------------------------------------------------------

* With bw5 high every bank is tied to vss and both node capacitances double,
* so gm/C halves at the gm that the tuning loop holds. The cutoff follows C2
* (a change of C1 moves w0 and Q in opposite ways), so the C2 bank copies the
* make-up of the fixed C2: MIM for its MIM, and gate oxide, which has no
* corner here, for the gate oxide, the ADC's 1 pF, the transconductors' own
* loading and the wiring. The C1 bank is MIM alone, which leaves Q of the
* 5 MHz mode about 2% apart at the MIM corners.
*
* In the 10 MHz mode the MIM banks' bottom plates float, and the gate-oxide
* bank's channel side is held at vdd, where it is in deep depletion and still
* puts about 18% of its oxide capacitance on the output. That residual, the
* bottom plates' own capacitance and the switches' junctions are paid for by
* the fixed C1 and C2 (core_capacitors.spice).

.subckt core_banks n1p n1n outp outn bw5 vdd vss

* ------------------------------------------------------------------------------
* Mode buffer
* ------------------------------------------------------------------------------

xbufap  bw5b    bw5     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xbufan  bw5b    bw5     vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
* drives about 0.35 pF of switch gates; the mode may take microseconds
xbufbp  bw5d    bw5b    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xbufbn  bw5d    bw5b    vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* C1 bank, 21 MIM units a side
* ------------------------------------------------------------------------------

* 9 um units, because the wiring between each bank's plates adds about 0.25 pF
xb1p00  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p01  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p02  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p03  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p04  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p05  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p06  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p07  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p08  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p09  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p10  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p11  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p12  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p13  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p14  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p15  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p16  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p17  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p18  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p19  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1p20  n1p     b1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n00  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n01  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n02  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n03  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n04  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n05  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n06  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n07  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n08  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n09  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n10  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n11  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n12  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n13  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n14  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n15  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n16  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n17  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n18  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n19  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9
xb1n20  n1n     b1n     sky130_fd_pr__cap_mim_m3_1 w=10 l=9

* about 35 ohm at ss, 1.62 V: 0.4 deg of the bank's phase at 5 MHz
xs1p    b1p     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=4  ad=3.48   as=5.22   pd=27.48  ps=41.22
xs1n    b1n     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=4  ad=3.48   as=5.22   pd=27.48  ps=41.22

* ------------------------------------------------------------------------------
* C2 bank, MIM share: 15 units a side, as in the fixed C2
* ------------------------------------------------------------------------------

xb2p00  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p01  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p02  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p03  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p04  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p05  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p06  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p07  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p08  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p09  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p10  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p11  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p12  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p13  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2p14  outp    b2p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n00  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n01  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n02  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n03  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n04  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n05  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n06  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n07  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n08  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n09  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n10  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n11  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n12  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n13  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2n14  outn    b2n     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xs2p    b2p     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=4  ad=3.48   as=5.22   pd=27.48  ps=41.22
xs2n    b2n     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=4  ad=3.48   as=5.22   pd=27.48  ps=41.22

* ------------------------------------------------------------------------------
* C2 bank, gate-oxide share: seven capacitors a side
* ------------------------------------------------------------------------------

* the fixed C2's gate oxide, its ADC and loading, and the residual of this bank
xg2p1   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p2   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p3   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p4   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p5   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p6   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2p7   g2p     outp    g2p     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n1   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n2   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n3   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n4   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n5   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n6   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xg2n7   g2n     outn    g2n     vss     sky130_fd_pr__nfet_01v8     w=10    l=10.45 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58

* channel side to vss in the 5 MHz mode, to vdd in the 10 MHz mode; the
* bank's own channel resistance is about 180 ohm, so 20 ohm here is minor
xd2pn   g2p     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=40    l=0.15 nf=8  ad=5.8    as=7.25   pd=47.32  ps=58.0
xd2pp   g2p     bw5d    vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
xd2nn   g2n     bw5d    vss     vss     sky130_fd_pr__nfet_01v8     w=40    l=0.15 nf=8  ad=5.8    as=7.25   pd=47.32  ps=58.0
xd2np   g2n     bw5d    vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

.ends core_banks
