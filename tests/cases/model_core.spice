* ------------------------------------------------------------------------------
* model_core.spice  core whose node 1 is inside, as extracted
* ------------------------------------------------------------------------------
.subckt core_capacitors n1p n1n outp outn vss
c1p n1p vss 1p
c1n n1n vss 1p
.ends core_capacitors

.subckt core_banks n1p n1n outp outn bw5 vdd vss
c1p n1p b1p 1p
c1n n1n b1n 1p
xs1p b1p bw5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1n b1n bw5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends core_banks

.SUBCKT core inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5
X0 n1p inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 n1n inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 outp n1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 outn n1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 n1p n1n outp outn bw5 vdd vss core_banks
.ENDS core
