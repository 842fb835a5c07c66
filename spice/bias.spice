* ------------------------------------------------------------------------------
* bias.spice  transconductor biases and error-amplifier reference
* ------------------------------------------------------------------------------

.subckt bias ibias vctl vbp vbpc vbnc vbcm vbns vbea vdd vss

* ------------------------------------------------------------------------------
* Error-amplifier reference
* ------------------------------------------------------------------------------

xref     ibias   ibias   vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xeasnk   eamir   ibias   vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xeadio   eamir   eamir   vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xeasrc   vbea    eamir   vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xea      vbea    vbea    vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58       $ unit device, 10 uA

* ------------------------------------------------------------------------------
* Top-source replica
* ------------------------------------------------------------------------------

xtrep    vbp     vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16       $ one tail unit
xpdcas   vbp     vbpc    pdx     vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16      $ holds pdio at the top-source Vds
xpdio    pdx     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74      $ one top-source unit

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------

xpctail  vbpc    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xpcdio   vbpc    vbpc    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=4.5   l=1    nf=1  ad=1.305  as=1.305  pd=9.58   ps=9.58       $ weak diode, sets top Vds

xncsrc   vbnc    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xncdio   vbnc    vbnc    vss     vss     sky130_fd_pr__nfet_01v8     w=0.6   l=2.5  nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78       $ weak diode, sets sink Vds

* ------------------------------------------------------------------------------
* Fixed sink gates
* ------------------------------------------------------------------------------

xnssrc   nsx     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74      $ one top-source unit
xnscas   vbns    vbpc    nsx     vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xnsdio   vbns    vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=2    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58       $ one fixed sink unit

* ------------------------------------------------------------------------------
* Common-mode amplifier tail
* ------------------------------------------------------------------------------

xcmsrc   cmx     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xcmcas   vbcm    vbpc    cmx     vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xcmdio   vbcm    vbcm    vss     vss     sky130_fd_pr__nfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58       $ 1:1 with each tail

.ends bias
