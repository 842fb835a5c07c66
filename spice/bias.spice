* ------------------------------------------------------------------------------
* bias.spice  transconductor biases and error-amplifier reference
* ------------------------------------------------------------------------------

.subckt bias ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss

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
xpcdio   vbpc    vbpc    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=7.0   l=1    nf=1  ad=2.03   as=2.03   pd=14.58  ps=14.58      $ weak diode, sets top Vds; 7.0 um shares the headroom of top source and p-cascode (top sources 53.1 mV at ss, 85 C; p-cascodes 53.0 mV at ff, 85 C, res and cap high; both at 1.62 V, make crossings)

xnctail  ncg     vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16      $ one tail unit
xncpd    ncg     ncg     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=20    l=1    nf=2  ad=2.9    as=5.8    pd=21.16  ps=42.32
xncsrc   vbnc    ncg     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=20    l=1    nf=2  ad=2.9    as=5.8    pd=21.16  ps=42.32      $ wide lvt, so vbnc can sit near vdd - 0.2 V at ss
xncdio   vbnc    vbnc    vss     vss     sky130_fd_pr__nfet_01v8     w=0.7   l=2.5  nf=1  ad=0.203  as=0.203  pd=1.98   ps=1.98       $ weak diode, sets sink Vds

* ------------------------------------------------------------------------------
* Fixed sink gates
* ------------------------------------------------------------------------------

xnssrc   nsx     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74      $ one top-source unit
xnscas   vbns    vbpc    nsx     vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xnsdio   vbns    vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58       $ one fixed sink unit

* ------------------------------------------------------------------------------
* Common-mode amplifier tail
* ------------------------------------------------------------------------------

xcmsrc   cmx     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xcmcas   vbcm    vbpc    cmx     vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xcmdio   vbcm    vbcm    vss     vss     sky130_fd_pr__nfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58       $ 1:1 with each tail

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* Every line is pulled to the rail that turns its devices off, and each pull-up
* holds the gate of the device that would feed its own line, so no switch
* carries current from vdd. The reference current goes to vss through xoffref.

xpdinvp  pdb     pd      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpdinvn  pdb     pd      vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

xoffref  ibias   pd      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58       $ 10 uA at under 20 mV
xoffmir  eamir   pdb     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbp   vbp     pdb     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbpc  vbpc    pdb     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffncg  ncg     pdb     vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58       $ xncsrc off, so xoffbnc carries nothing
xoffbnc  vbnc    pd      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbns  vbns    pd      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbcm  vbcm    pd      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbea  vbea    pd      vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends bias
