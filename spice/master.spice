* ------------------------------------------------------------------------------
* master.spice  tuning master with divider, ota5 and trimmed resistors
* ------------------------------------------------------------------------------
* The outer legs of the divider are p-diffusion and the middle leg is
* res_high_po, so k falls with temperature as fast as the trimmed resistor
* rises and k R stays flat.
*
* The outer legs call the kit's p-diffusion model (rpdiff) as a plain resistor
* instead of through res_generic_pd. The well diodes inside that wrapper carry
* a 0.9 nohm series resistance that ngspice cannot solve in double precision,
* and with them k reads about 12% high and wanders with temperature.
* Only the diodes' 35 fF and pA of leakage at each end are lost.

.subckt master refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

rtop     refp     dp                rpdiff                       w=1     l=70.3     $ 13.8 kohm at 197 ohm/sq
xrmid    dp       dn       vss      sky130_fd_pr__res_high_po    w=1.41  l=40.0     $ k = 0.256 at 27 C, gm = 1/(k R) = 345 uS at the reset code; the typical corner trims to code 13
rbot     dn       refn              rpdiff                       w=1     l=70.3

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
