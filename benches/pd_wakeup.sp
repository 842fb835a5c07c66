pd_wakeup  return from power-down in both cutoff modes
* ------------------------------------------------------------------------------
* pd_wakeup.sp  return from power-down in both cutoff modes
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
.csparam vdd_level = {vdd}

vsupply vdd     0       dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

.control
option num_threads=1
save v(vctl) v(outp) v(outn) v(vcm) v(pd) v(bw5)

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

* ------------------------------------------------------------------------------
* 5 MHz mode
* ------------------------------------------------------------------------------

* One run holds both returns: from power-up in power-down, released at 10 us,
* then powered down again at 25 us for 3 us. The pd source of the surround
* makes one pulse, so its waveform is replaced after the reset. Each return
* is judged over the 15 us that follows it, against vctl at its end.
alterparam bw5_level = 1
alterparam pd_level = 1
reset
alter @vpd[pwl] = [ 0 $&vdd_level 10u $&vdd_level 10.002u 0 25u 0 25.002u $&vdd_level 28u $&vdd_level 28.002u 0 ]
tran 10n 43u 0 uic
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran vctl_end_power_up find v(vctl) at = 25u
meas tran cm_end_power_up find cm at = 25u
let vctl_end = v(vctl)[length(v(vctl)) - 1]
let cm_end_running = cm[length(cm) - 1]

let span = (time ge 10u) and (time lt 25u)
let away = (abs(v(vctl) - vctl_end_power_up) gt 0.005*vctl_end_power_up) + (abs(cm) gt 0.01)
let from_power_up = vecmax(time*span*(away gt 0)) - 10u
let away = (abs(v(vctl) - vctl_end_power_up) gt 0.005*vctl_end_power_up) + (abs(cm - cm_end_power_up) gt 0.01)
let settle_power_up = vecmax(time*span*(away gt 0)) - 10u

let span = time ge 28u
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm) gt 0.01)
let from_running = vecmax(time*span*(away gt 0)) - 28u
let away = (abs(v(vctl) - vctl_end) gt 0.005*vctl_end) + (abs(cm - cm_end_running) gt 0.01)
let settle_running = vecmax(time*span*(away gt 0)) - 28u

let bw5_wakeup_us = 1e6*((from_power_up gt from_running)*from_power_up + (from_power_up le from_running)*from_running)
let bw5_from_power_up_us = 1e6*from_power_up
let bw5_from_running_us = 1e6*from_running
let bw5_settle_us = 1e6*((settle_power_up gt settle_running)*settle_power_up + (settle_power_up le settle_running)*settle_running)
let bw5_cm_error_mv = 1e3*((abs(cm_end_power_up) gt abs(cm_end_running))*abs(cm_end_power_up) + (abs(cm_end_power_up) le abs(cm_end_running))*abs(cm_end_running))

* the replaced waveform, and the mode, at the pin
meas tran pd_first find v(pd) at = 5u
meas tran pd_between find v(pd) at = 20u
meas tran pd_second find v(pd) at = 27u
meas tran pd_after find v(pd) at = 35u
meas tran bw5_pin find v(bw5) at = 20u
let pd_wrong = (pd_first lt 0.9*vdd_level) + (pd_between gt 0.1*vdd_level) + (pd_second lt 0.9*vdd_level) + (pd_after gt 0.1*vdd_level)
if pd_wrong gt 0
  echo "error: pd reads $&pd_first, $&pd_between, $&pd_second and $&pd_after V at 5, 20, 27 and 35 us"
end
if bw5_pin lt 0.9*vdd_level
  echo "error: bw5 reads $&bw5_pin V in the 5 MHz run"
end
echo "bw5_wakeup_us = $&bw5_wakeup_us"
echo "bw5_from_power_up_us = $&bw5_from_power_up_us"
echo "bw5_from_running_us = $&bw5_from_running_us"
echo "bw5_cm_error_mv = $&bw5_cm_error_mv"
echo "bw5_settle_us = $&bw5_settle_us"
.endc
.end
