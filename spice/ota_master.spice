* ------------------------------------------------------------------------------
* ota_master.spice  the master's transconductor, a replica of ota
* ------------------------------------------------------------------------------
* The doublet, its tails, the cascodes, the sinks and the common-mode loop
* are the slaves' (ota.spice), device for device, so the master's gm tracks
* theirs. The top sources set no gm, but their current mismatch is a
* differential output current that the loop takes for gm: in a slave it moves
* only the output common mode, in the master it uses trim range. Here each
* side's top sources are one stack of two devices of the slaves' length, so
* they carry the slaves' current from the same bias line (the same threshold
* and short-channel shift) on four times the gate area.
*
* At ss, -20 C, the master's error falls from 2.75 to 1.52 mV sigma of its
* 53 mV drive (k = 0.268 then), its top sources' share from 2.25 to 1.03 mV
* (40 seeds, scratch op deck with one device group's mismatch at a time).
* Stacking the sinks as well gave 1.44 mV, but near their triode edge a
* stack's current follows the corner (+6% to -2%), so they stay the slaves'
* own.
*
* One stacked device stands for a side's parallel units: the master is not
* drawn with the core, and the kit's mismatch is per device, over its area.

.subckt ota_master inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns cms cmi vdd vss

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

* top sources: the slaves' nine 18/1 units a side (162/1), as two 1 um
* devices in series. The upper one sits in triode and takes a few tens of mV
* from the lower one's gate drive, which costs 3.2% to 4.3% of the current
* over the corners; 337.5 um in place of 324 um (75 fingers of the slaves'
* 4.5 um) gives it back, to within 0.8% of the slaves' (scratch op, ss/-20 C,
* tt/27 C and ff/85 C).
xtoppa   foldpm  vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=337.5 l=1    nf=75 ad=49.59  as=49.59  pd=364.04 ps=364.04     $ four times the slaves' area
xtoppb   foldp   vbp     foldpm  vdd     sky130_fd_pr__pfet_01v8     w=337.5 l=1    nf=75 ad=49.59  as=49.59  pd=364.04 ps=364.04
xtopna   foldnm  vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=337.5 l=1    nf=75 ad=49.59  as=49.59  pd=364.04 ps=364.04
xtopnb   foldn   vbp     foldnm  vdd     sky130_fd_pr__pfet_01v8     w=337.5 l=1    nf=75 ad=49.59  as=49.59  pd=364.04 ps=364.04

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

.ends ota_master
