* ------------------------------------------------------------------------------
* puktunedfilter.spice  tuned Gm-C low-pass, top cell
* ------------------------------------------------------------------------------

.subckt puktunedfilter vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5

xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss bias
xmaster refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master

* vctl rises while mn is above mp, that is while gm*k*R < 1
xerramp mn mp vctl vbea pd pdb vdd vss erramp

xcore   inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5 core

.ends puktunedfilter
