bias unit current into a copy on vbea
* ------------------------------------------------------------------------------
* bias_unit.sp  current of an nfet 2/2 copy on the bias's vbea
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice

.param vdd = 1.8
.param vctl_level = 0.74

vsupply vdd    0      dc {vdd}
ibias   vdd    ibias  dc 10u
vctl    vctl   0      dc {vctl_level}
vpd     pd     0      dc 0

* the transconductor lines are left open, only vbea is read
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd 0 bias

* copy of the unit with its drain held at 0.9 V
vdrain  drain  0      dc 0.9
xcopy   drain  vbea   0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
option num_threads=1
op
let unit_ua = -i(vdrain) * 1e6
let vbea_v = v(vbea)
echo "vbea_v = $&vbea_v"
echo "unit_ua = $&unit_ua"
.endc
.end
