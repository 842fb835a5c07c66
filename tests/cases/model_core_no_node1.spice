* ------------------------------------------------------------------------------
* model_core_no_node1.spice  core whose node 1 was renamed
* ------------------------------------------------------------------------------
.subckt core inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5
X0 net_12 inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 net_13 inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 outp net_12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 outn net_13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends core

* n1p and n1n appear only outside the core
.subckt other n1p n1n vss
r1 n1p n1n 1k
.ends other
