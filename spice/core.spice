* ------------------------------------------------------------------------------
* core.spice  Gm-C biquad, four transconductors on MIM arrays
* ------------------------------------------------------------------------------

.subckt core inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vdd vss

* ------------------------------------------------------------------------------
* Transconductors
* ------------------------------------------------------------------------------

* input, damping and feedback all drive node 1
xota1   inp     inn     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vdd vss ota
xota2   n1n     n1p     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vdd vss ota
xota4   outn    outp    n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vdd vss ota

* second integrator
xota3   n1p     n1n     outp    outn    vcm vctl vbp vbpc vbnc vbcm vdd vss ota

* ------------------------------------------------------------------------------
* Integrating capacitors, 0.4 pF units
* ------------------------------------------------------------------------------

* C1 7 units a side, C2 12 units a side. Q = sqrt(C1/C2) counts the ADC's
* 1 pF in C2, which does not follow the MIM corner.
* C1
xc1p00 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p01 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p02 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p03 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p04 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p05 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1p06 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n00 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n01 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n02 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n03 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n04 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n05 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc1n06 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* C2
xc2p00 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p01 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p02 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p03 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p04 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p05 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p06 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p07 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p08 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p09 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p10 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2p11 outp  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n00 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n01 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n02 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n03 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n04 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n05 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n06 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n07 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n08 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n09 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n10 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc2n11 outn  vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cwn1p   n1p     vss     30f
cwn1n   n1n     vss     30f
cwoutp  outp    vss     30f
cwoutn  outn    vss     30f

.ends core
