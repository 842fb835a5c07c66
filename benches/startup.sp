startup  tuning loop start-up from both rails and late references
* ------------------------------------------------------------------------------
* startup.sp  tuning loop start-up from both rails and late references
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8
* vctl starts at this share of vdd
.param vctl_start = 0

vsupply vdd 0 dc {vdd}
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

* held during the operating point, released at time zero
.ic v(vctl) = {vctl_start*vdd}

.control
option num_threads=1
save v(vctl)

* from vctl = 0
tran 20n 80u
let final = v(vctl)[length(v(vctl)) - 1]
let late = time*(abs(v(vctl) - final) gt 0.01*final)
let settle_us = vecmax(late)*1e6
let vctl_final = final
echo "settle_us = $&settle_us"
echo "vctl_final = $&vctl_final"

* from vctl = vdd
alterparam vctl_start = 1
reset
tran 20n 80u
let final = v(vctl)[length(v(vctl)) - 1]
let late = time*(abs(v(vctl) - final) gt 0.01*final)
let settle_high_us = vecmax(late)*1e6
echo "settle_high_us = $&settle_high_us"

* references equal to vcm until 5 us, with vctl at vdd as the amplifier's
* offset can leave it
alterparam refp_start = 1.0
alterparam refn_start = 1.0
alterparam ref_delay = 5u
alterparam ref_rise = 100n
reset
tran 20n 85u
let final = v(vctl)[length(v(vctl)) - 1]
let late = time*(abs(v(vctl) - final) gt 0.01*final)
let settle_late_us = (vecmax(late) - 5u)*1e6
let vctl_before = v(vctl)[0]
echo "settle_late_us = $&settle_late_us"
echo "vctl_before_references = $&vctl_before"
.endc
.end
