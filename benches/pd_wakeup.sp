pd_wakeup  return from power-down, from power-up and from running
* ------------------------------------------------------------------------------
* pd_wakeup.sp  return from power-down, from power-up and from running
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

* powered down from the supply's rise, released at 10 us
.param pd_level = 1 pd_assert = 5u pd_release = 10u

vsupply vdd     0       dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

.control
option num_threads=1
save v(vctl) v(outp) v(outn) v(vcm)

* Awake once vctl stays within 0.5% of its value at the end and the output
* common mode within 10 mV of vcm. Each run ends 25 us after the release.
* settle_us takes the output common mode against its own value at the end
* instead, so it shows the return apart from the common mode's static error
* (cm_error_mv).

* from power-up in power-down
tran 10n 35u 0 uic
let vctl_end = v(vctl)[length(v(vctl)) - 1]
let cm = (v(outp) + v(outn))/2 - v(vcm)
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm) gt 0.01)
let late = time*(time ge 10u)*(away gt 0)
let from_power_up = vecmax(late) - 10u
let cm_end_power_up = cm[length(cm) - 1]
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm - cm_end_power_up) gt 0.01)
let late = time*(time ge 10u)*(away gt 0)
let settle_power_up = vecmax(late) - 10u
set settle_power_up = $&settle_power_up
set from_power_up = $&from_power_up
set cm_end_power_up = $&cm_end_power_up
set vctl_power_up = $&vctl_end

* running for 10 us, powered down for 3 us
alterparam pd_level = 0
alterparam pd_assert = 10u
alterparam pd_release = 13u
reset
tran 10n 38u 0 uic
let vctl_end = v(vctl)[length(v(vctl)) - 1]
let cm = (v(outp) + v(outn))/2 - v(vcm)
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm) gt 0.01)
let late = time*(time ge 13u)*(away gt 0)
let from_running = vecmax(late) - 13u
let cm_end_running = cm[length(cm) - 1]
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm - cm_end_running) gt 0.01)
let late = time*(time ge 13u)*(away gt 0)
let settle_running = vecmax(late) - 13u

* the figures of the first run, carried as variables into this run's plot
let from_power_up = $from_power_up
let cm_end_power_up = $cm_end_power_up
let vctl_power_up = $vctl_power_up
let wakeup_us = 1e6*((from_power_up gt from_running)*from_power_up + (from_power_up le from_running)*from_running)
let from_power_up_us = 1e6*from_power_up
let from_running_us = 1e6*from_running
let vctl_shift_pct = 100*(vctl_end - vctl_power_up)/vctl_power_up
let settle_power_up = $settle_power_up
let settle_us = 1e6*((settle_power_up gt settle_running)*settle_power_up + (settle_power_up le settle_running)*settle_running)
let cm_error_mv = 1e3*((abs(cm_end_power_up) gt abs(cm_end_running))*abs(cm_end_power_up) + (abs(cm_end_power_up) le abs(cm_end_running))*abs(cm_end_running))
echo "wakeup_us = $&wakeup_us"
echo "from_power_up_us = $&from_power_up_us"
echo "from_running_us = $&from_running_us"
echo "vctl_shift_pct = $&vctl_shift_pct"
echo "cm_error_mv = $&cm_error_mv"
echo "settle_us = $&settle_us"
.endc
.end
