* ------------------------------------------------------------------------------
* core_capacitors.spice  C1 and C2 arrays of 0.2 pF MIM units
* ------------------------------------------------------------------------------

* C1 7 units a side, C2 29 units a side. Q = sqrt(C1/C2) counts the ADC's
* 1 pF in C2, which does not follow the MIM corner, and the transconductors'
* own loading. The gate capacitance of the input doublets on node 1 stands in
* for about six units of C1 and does not follow the MIM corner either, so Q
* runs about 4% higher at ff than at ss. C1 is set to centre the two on the
* extracted core, whose wiring adds about half a unit to node 1.

.subckt core_capacitors n1p n1n outp outn vss

* C1
xc1p00 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p01 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p02 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p03 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p04 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p05 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p06 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n00 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n01 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n02 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n03 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n04 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n05 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n06 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
xc2p15 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p16 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p17 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p18 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p19 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p20 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p21 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p22 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p23 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p24 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p25 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p26 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p27 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p28 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
xc2n15 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n16 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n17 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n18 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n19 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n20 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n21 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n22 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n23 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n24 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n25 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n26 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n27 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n28 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends core_capacitors

