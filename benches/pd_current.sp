pd_current  supply current in power-down, from a transient
* ------------------------------------------------------------------------------
* pd_current.sp  supply current in power-down, from a transient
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

* powered down from the supply's rise, released never
.param pd_level = 1 pd_assert = 100u pd_release = 200u

vsupply vdd     0       dc {vdd} pwl(0 0 1u {vdd})

* the macro's own supply current, apart from the bench's ibias source
vmacro  vdd     vddm    dc 0
xdut vddm vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

.control
option num_threads=1
save i(vmacro) v(vctl) v(outp) v(outn)

* Averaged over the last 10 us of each run. Every line is then at its rail,
* and the nodes that power-down leaves floating move by leakage alone.

* powered down from power-up
tran 10n 30u 0 uic
linearize i(vmacro) v(vctl)
let window = (time ge 20u)
let from_power_up = mean(window*i(vmacro))/mean(window)
let vctl_power_up = v(vctl)[length(v(vctl)) - 1]
set from_power_up = $&from_power_up
set vctl_power_up = $&vctl_power_up

* running for 10 us, then powered down
alterparam pd_level = 0
alterparam pd_assert = 10u
reset
tran 10n 40u 0 uic
linearize i(vmacro) v(vctl)
let window = (time ge 30u)
let from_running = mean(window*i(vmacro))/mean(window)
let vctl_running = v(vctl)[length(v(vctl)) - 1]

* the figures of the first run, carried as variables into this run's plot
let from_power_up = $from_power_up
let vctl_power_up = $vctl_power_up
let current_na = 1e9*((from_power_up gt from_running)*from_power_up + (from_power_up le from_running)*from_running)
let from_power_up_na = 1e9*from_power_up
let from_running_na = 1e9*from_running
let vctl_pd_mv = 1e3*((vctl_power_up gt vctl_running)*vctl_power_up + (vctl_power_up le vctl_running)*vctl_running)
echo "current_na = $&current_na"
echo "from_power_up_na = $&from_power_up_na"
echo "from_running_na = $&from_running_na"
echo "vctl_pd_mv = $&vctl_pd_mv"
.endc
.end
