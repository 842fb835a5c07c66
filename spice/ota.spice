* ------------------------------------------------------------------------------
* ota.spice  folded-cascode transconductor, tuned tail
* ------------------------------------------------------------------------------

.subckt ota inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns cms cmi vdd vss

* ------------------------------------------------------------------------------
* Input doublet
* ------------------------------------------------------------------------------

* Each pair sits in its own isolated p-well, with the bulk tied to the common source.
* The inp devices feed foldn, so outp rises with inp.

* pair a, 1:8
xina1    foldn   inp     srca    srca    sky130_fd_pr__nfet_01v8_lvt w=12    l=2.5  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16      $ unit of two 6/2.5 fingers, area for 3 sigma gm matching
xina2    foldp   inn     srca    srca    sky130_fd_pr__nfet_01v8_lvt w=96    l=2.5  nf=16 ad=13.92  as=15.66  pd=100.64 ps=113.22     $ 8 units
xtaila1  srca    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16       $ five bias replica units, long against flicker noise
xtaila2  srca    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtaila3  srca    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtaila4  srca    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtaila5  srca    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* pair b, 8:1
xinb1    foldn   inp     srcb    srcb    sky130_fd_pr__nfet_01v8_lvt w=96    l=2.5  nf=16 ad=13.92  as=15.66  pd=100.64 ps=113.22
xinb2    foldp   inn     srcb    srcb    sky130_fd_pr__nfet_01v8_lvt w=12    l=2.5  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xtailb1  srcb    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtailb2  srcb    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtailb3  srcb    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtailb4  srcb    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xtailb5  srcb    vctl    vss     vss     sky130_fd_pr__nfet_01v8     w=8     l=2    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

* top sources, nine bias replica units a side (1.8 x tail), so the sinks keep
* twice the peak signal current
xtopp1   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74      $ 1 um long; the master's copy (ota_master) stacks them, for its offset
xtopp2   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp3   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp4   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp5   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp6   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp7   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp8   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopp9   foldp   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn1   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn2   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn3   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn4   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn5   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn6   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn7   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn8   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74
xtopn9   foldn   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=18    l=1    nf=4  ad=2.61   as=3.915  pd=19.16  ps=28.74

xpcasp   outp    vbpc    foldp   vdd     sky130_fd_pr__pfet_01v8_lvt w=48    l=0.35 nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32      $ short, keeps the folding pole high
xpcasn   outn    vbpc    foldn   vdd     sky130_fd_pr__pfet_01v8_lvt w=48    l=0.35 nf=6  ad=6.96   as=9.28   pd=49.74  ps=66.32
xncasp   outp    vbnc    sinkp   vss     sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xncasn   outn    vbnc    sinkn   vss     sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16

* sinks
xsinkp1  sinkp   vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58       $ fixed, one unit current each
xsinkp2  sinkp   vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xsinkp3  sinkp   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58       $ cmfb diode units, half a unit current each
xsinkp4  sinkp   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xsinkp5  sinkp   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xsinkp6  sinkp   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xsinkn1  sinkn   vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58       $ fixed, one unit current each
xsinkn2  sinkn   vbns    vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=2    nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xsinkn3  sinkn   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58       $ cmfb diode units, half a unit current each
xsinkn4  sinkn   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xsinkn5  sinkn   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xsinkn6  sinkn   cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* sense network
* The tap (cms) and the amplifier input (cmi) are separate ports so that a
* testbench can break every loop on one node at once. The cells that use the
* transconductor tie them together.
xrsp     outp    cms     vss     sky130_fd_pr__res_high_po   w=0.35 l=1000      $ 1 Mohm
xrsn     outn    cms     vss     sky130_fd_pr__res_high_po   w=0.35 l=1000
xcsp     outp    cms     sky130_fd_pr__cap_mim_m3_1          w=7 l=7              $ bypass, 0.1 pF
xcsn     outn    cms     sky130_fd_pr__cap_mim_m3_1          w=7 l=7
* The tap's 0.3 pF to vss cuts the common-mode loop gain 2.5 times above
* about 2 MHz and keeps its dc gain, because the master's loop has only 5 to
* 7 dB at dc.
xcsg1    cms     vss     sky130_fd_pr__cap_mim_m3_1          w=7 l=7
xcsg2    cms     vss     sky130_fd_pr__cap_mim_m3_1          w=7 l=7
xcsg3    cms     vss     sky130_fd_pr__cap_mim_m3_1          w=7 l=7

* error amplifier
xcm1     cmd1    cmi     cmsrc   cmsrc   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcm2     cmd2    vcm     cmsrc   cmsrc   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmtail  cmsrc   vbcm    vss     vss     sky130_fd_pr__nfet_01v8     w=4     l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58       $ copy of the bias diode
xcml1    cmd1    cmd1    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcml2    cmd2    cmd2    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcmmir   cmfb    cmd1    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcmdio   cmfb    cmfb    vss     vss     sky130_fd_pr__nfet_01v8     w=1.5   l=2    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58

.ends ota
