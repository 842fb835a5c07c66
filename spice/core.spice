* ------------------------------------------------------------------------------
* core.spice  Gm-C biquad, four transconductors on MIM arrays
* ------------------------------------------------------------------------------

.subckt core inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5

* ------------------------------------------------------------------------------
* Transconductors
* ------------------------------------------------------------------------------

* input, damping and feedback all drive node 1
xota1   inp     inn     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms1 cms1 vdd vss ota
xota2   n1n     n1p     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms2 cms2 vdd vss ota
xota4   outn    outp    n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms4 cms4 vdd vss ota

* second integrator
xota3   n1p     n1n     outp    outn    vcm vctl vbp vbpc vbnc vbcm vbns cms3 cms3 vdd vss ota

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

xcaps   n1p n1n outp outn vss core_capacitors

* both doubled while bw5 is high, for the 5 MHz cutoff
xbanks  n1p n1n outp outn bw5 vdd vss core_banks

.ends core
