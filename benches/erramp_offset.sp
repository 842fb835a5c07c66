erramp input offset at the tuning loop's operating point
* ------------------------------------------------------------------------------
* erramp_offset.sp  erramp input offset with the output at 0.74 V
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/erramp.spice

.param vdd = 1.8
.param vcm = 1.0
.param vhold = 0.74

* supplies and bias unit
vsupply vdd   0     dc {vdd}
ibias   vdd   vbea  dc 10u
xunit   vbea  vbea  0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The inverting input follows the output, shifted so that the loop settles
* with the output at vhold. The offset is then inp - inn.
vinp    inp   0     dc {vcm}
einn    inn   0     vol = 'v(inp) + v(out) - vhold'

cload   out   0     3p
xamp    inp inn out vbea 0 vdd vdd 0 erramp

.nodeset v(out)=0.74

.control
option num_threads=1
op
let offset_mv = (v(inp) - v(inn)) * 1000
let out_v = v(out)
echo "erramp_out_v = $&out_v"
echo "offset_mv = $&offset_mv"
.endc
.end
