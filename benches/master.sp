master  divider ratio of the tuning master alone
* ------------------------------------------------------------------------------
* master.sp  divider ratio k of the tuning master alone
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/master.spice
.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supplies, references and held lines
* ------------------------------------------------------------------------------

* vctl is held near where the loop puts it at tt; k does not depend on it,
* because the divider feeds only gates
vsupply vdd     0       dc {vdd}
vground vss     0       dc 0
vrefp   refp    0       dc 1.1
vrefn   refn    0       dc 0.9
vcmref  vcm     0       dc 1.0
vctlsrc vctl    0       dc 0.71
ibias   vdd     ibias   dc 10u
vpdb    pdb     0       dc {vdd}

* trim code 13 (01101), t0 the least significant bit
vt0     t0      0       dc {vdd}
vt1     t1      0       dc 0
vt2     t2      0       dc {vdd}
vt3     t3      0       dc {vdd}
vt4     t4      0       dc 0

xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea vss pdb vdd vss bias
xdut    refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master

* ------------------------------------------------------------------------------
* Ratio
* ------------------------------------------------------------------------------

.control
option num_threads=1
save v(refp) v(refn) v(xdut.dp) v(xdut.dn)
op
let k = (v(xdut.dp) - v(xdut.dn))/(v(refp) - v(refn))
echo "k = $&k"
.endc

.end
