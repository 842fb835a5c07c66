* ------------------------------------------------------------------------------
* master.spice  tuning master with divider, ota5 and trimmed resistors
* ------------------------------------------------------------------------------
* Each outer leg of the divider is thick-oxide p-diffusion in series with
* res_high_po, and the middle leg is res_high_po, so k falls with temperature
* and k R rises with it by the share of p-diffusion: 50 um of it a leg take
* out the master's own cutoff drift over temperature (about -0.7% at -20 C and
* +0.5% at 85 C, tt, 1.62 V) to within about 0.5%.
*
* The thick-oxide device is used because Magic extracts every diffusion
* resistor with its well as a third pin, and only the thick-oxide wrapper's
* well diodes can be solved by ngspice; the thin-oxide one's series
* resistance of about a nanoohm moved k by 12% and more. Its well is tied to
* vdd, above both references.

.subckt master refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

xrtopd   refp     dpt      vdd      sky130_fd_pr__res_generic_pd__hv  w=1     l=50.0     $ about 9.6 kohm at 191 ohm/sq, its well on vdd
xrtoph   dpt      dp       vss      sky130_fd_pr__res_high_po         w=1.41  l=17.4     $ sets k with the p-diffusion share fixed
xrmid    dp       dn       vss      sky130_fd_pr__res_high_po         w=1.41  l=40.0     $ k = 0.256 at 27 C, gm = 1/(k R) = 345 uS at the reset code; the typical corner trims to code 13
xrboth   dn       dnb      vss      sky130_fd_pr__res_high_po         w=1.41  l=17.4
xrbotd   dnb      refn     vdd      sky130_fd_pr__res_generic_pd__hv  w=1     l=50.0

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

xota5    dp dn mp mn vcm vctl vbp vbpc vbnc vbcm vbns cms5 cms5 vdd vss ota_master     $ the slaves' cell with its top sources stacked, for the master's offset

* ------------------------------------------------------------------------------
* Reference resistors
* ------------------------------------------------------------------------------

xtrimp   refn mp t0 t1 t2 t3 t4 vdd vss rtrim
xtrimn   refp mn t0 t1 t2 t3 t4 vdd vss rtrim

.ends master
