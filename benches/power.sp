power  supply power of the whole filter in both modes
* ------------------------------------------------------------------------------
* power.sp  supply power of the whole filter in both modes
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

* the 5 MHz mode from 50 us
.param bw5_toggle = 50u

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

.control
option num_threads=1
save i(vsupply) v(vdd) v(vctl)

* Averaged once the loop has settled, because a failed operating point
* would pass for a quiet one. The 5 MHz window starts 5 us after the mode
* change, which settles within about 1 us (mode_switch).
tran 10n 65u 0 uic
linearize i(vsupply) v(vdd) v(vctl)
let window = (time ge 40u) and (time lt 50u)
let power = -mean(window*i(vsupply)*v(vdd))/mean(window)
let power_mw = power*1e3
let window = time ge 55u
let power = -mean(window*i(vsupply)*v(vdd))/mean(window)
let bw5_power_mw = power*1e3
let vctl_final = v(vctl)[length(v(vctl)) - 1]
echo "power_mw = $&power_mw"
echo "bw5_power_mw = $&bw5_power_mw"
echo "vctl_final = $&vctl_final"
.endc
.end
