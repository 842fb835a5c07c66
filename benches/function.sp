function  whole filter from power-up, 1 MHz against 50 MHz
* ------------------------------------------------------------------------------
* function.sp  whole filter from power-up, 1 MHz against 50 MHz
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

* everything starts from zero with the supply
.param vcm_start = 0 refp_start = 0 refn_start = 0 ref_delay = 1n ref_rise = 1u

* equal tones once the loop has settled
.param tone_amp  = 0.1 tone_freq  = 1Meg  tone_delay  = 20u
.param tone2_amp = 0.1 tone2_freq = 50Meg tone2_delay = 20u

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl puktunedfilter

.control
option num_threads=1
save v(outp) v(outn) v(vctl) v(sigp) v(sign)
tran 0.5n 22.5u 0 uic
let vctl_last = v(vctl)[length(v(vctl)) - 1]
set vctl_final = $&vctl_last

* two whole cycles of 1 MHz, a hundred of 50 MHz
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let window = (time ge 20.5u) and (time lt 22.5u)
let count = mean(window)
let w1 = 2*pi*1e6
let w2 = 2*pi*50e6
let a1 = 2*sqrt(mean(window*out*sin(w1*time))^2 + mean(window*out*cos(w1*time))^2)/count
let a2 = 2*sqrt(mean(window*out*sin(w2*time))^2 + mean(window*out*cos(w2*time))^2)/count
let rejection = 20*log10(a1/a2)
echo "rejection_db = $&rejection"
echo "passband_mv = $&a1"
echo "vctl_final = $vctl_final"
.endc
.end
