* ------------------------------------------------------------------------------
* core_capacitors.spice  fixed C1 and C2, MIM units and gate oxide
* ------------------------------------------------------------------------------

* C1 6 units a side. C2 15 units a side and two gate-oxide capacitors of
* about 0.8 pF. Q = sqrt(C1/C2) counts the ADC's 1 pF in C2 and the
* transconductors' own loading. The gate capacitance of the input doublets is
* near half of C1 and does not follow the MIM corner, so with MIM alone in C2
* Q ran 4% higher at ff than at ss. The gate-oxide share of C2 matches that
* of C1 and takes the MIM corner out of Q. C1 is set on the extracted core,
* whose wiring adds capacitance to node 1. Both are smaller than the 10 MHz
* mode needs by the off banks' residual (core_banks.spice): C1 units 8.4 um
* long, and two gate-oxide capacitors 10.4 um long.

.subckt core_capacitors n1p n1n outp outn vss

* C1
xc1p00 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1p01 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1p02 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1p03 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1p04 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1p05 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n00 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n01 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n02 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n03 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n04 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4
xc1n05 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=8.4

* C2
xc2p00 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p01 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p02 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p03 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p04 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p05 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p06 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p07 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p08 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p09 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p10 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p11 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p12 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p13 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p14 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n00 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n01 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n02 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n03 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n04 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n05 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n06 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n07 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n08 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n09 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n10 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n11 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n12 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n13 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n14 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate-oxide share of C2, strongly inverted at the output common mode
xmosp1  vss   outp  vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmosp2  vss   outp  vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmosn1  vss   outn  vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmosn2  vss   outn  vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends core_capacitors

