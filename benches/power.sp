power  supply power of the whole filter, from a transient
* ------------------------------------------------------------------------------
* power.sp  supply power of the whole filter, from a transient
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8
.param vcm_start = 0 refp_start = 0 refn_start = 0 ref_delay = 1n ref_rise = 1u

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

.control
option num_threads=1
save i(vsupply) v(vdd) v(vctl)

* averaged once the loop has settled, because a failed operating point
* would pass for a quiet one
tran 10n 50u 0 uic
linearize i(vsupply) v(vdd) v(vctl)
let window = time ge 40u
let power = -mean(window*i(vsupply)*v(vdd))/mean(window)
let power_mw = power*1e3
let vctl_final = v(vctl)[length(v(vctl)) - 1]
echo "power_mw = $&power_mw"
echo "vctl_final = $&vctl_final"
.endc
.end
