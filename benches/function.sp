function  whole filter and trim register from power-up, 1 MHz against 50 MHz
* ------------------------------------------------------------------------------
* function.sp  whole filter and trim register from power-up
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/surround.spice
.param vdd = 1.8

* everything starts from zero with the supply
.param vcm_start = 0 refp_start = 0 refn_start = 0 ref_delay = 1n ref_rise = 1u

* Powered down once the last code is latched, for half a microsecond, and
* released while the register is read back. vctl then starts again from zero,
* which took 4.4 us at tt (pd_wakeup), so the tones start at 10 us.
* vctl_settle_us and vctl_drift_pct show the loop settled on every run.
.param pd_assert = 4.2u pd_release = 4.7u
.param tone_amp  = 0.1 tone_freq  = 1Meg  tone_delay  = 10u
.param tone2_amp = 0.1 tone2_freq = 50Meg tone2_delay = 10u

* In the 5 MHz mode from power-up, and in the 10 MHz mode from 10.5 us, half
* a microsecond after the tones start. The rejection is taken a microsecond
* after the mode change, which settles in about 0.2 us on the differential
* output (mode_switch).
.param bw5_level = 1 bw5_toggle = 10.5u

vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

* ------------------------------------------------------------------------------
* Serial port of the trim register
* ------------------------------------------------------------------------------

* 10 MHz sclk, 2 ns source edges, each line through 1 kohm
.param tbit = 100n edge = 2n

* reset released once the supply is up, then four words with sle high between
* them: code 12, which shows that a whole word lands, three bits that the
* register must refuse, the reset code 13, and a read-back of four bits, also
* refused
.param t_idle = 1.2u t_release = 1.5u
.param t_first = 2u t_partial = 2.8u t_word = 3.6u t_read = 4.4u

vrst_n  rst_nsrc 0      pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
rrst_n  rst_nsrc rst_n  1k

vsle    slesrc  0       pwl(0 0
+ {t_idle}                 0      {t_idle + edge}                 {vdd}
+ {t_first}                {vdd}  {t_first + edge}                0
+ {t_first + 5*tbit}       0      {t_first + 5*tbit + edge}       {vdd}
+ {t_partial}              {vdd}  {t_partial + edge}              0
+ {t_partial + 3*tbit}     0      {t_partial + 3*tbit + edge}     {vdd}
+ {t_word}                 {vdd}  {t_word + edge}                 0
+ {t_word + 5*tbit}        0      {t_word + 5*tbit + edge}        {vdd}
+ {t_read}                 {vdd}  {t_read + edge}                 0
+ {t_read + 4.5*tbit}      0      {t_read + 4.5*tbit + edge}      {vdd})
rsle    slesrc  sle     1k

* whole word 0 1 1 0 0, partial word 1 1 1, whole word 0 1 1 0 1, most
* significant bit first
vsdi    sdisrc  0       pwl(0 0
+ {t_first + tbit}         0      {t_first + tbit + edge}         {vdd}
+ {t_first + 3*tbit}       {vdd}  {t_first + 3*tbit + edge}       0
+ {t_partial}              0      {t_partial + edge}              {vdd}
+ {t_partial + 3*tbit}     {vdd}  {t_partial + 3*tbit + edge}     0
+ {t_word + tbit}          0      {t_word + tbit + edge}          {vdd}
+ {t_word + 3*tbit}        {vdd}  {t_word + 3*tbit + edge}        0
+ {t_word + 4*tbit}        0      {t_word + 4*tbit + edge}        {vdd}
+ {t_word + 5*tbit}        {vdd}  {t_word + 5*tbit + edge}        0)
rsdi    sdisrc  sdi     1k

* sclk bursts in series: rising edges mid-bit, and one load edge before the
* read while sle is high
vsclk0  sclk0   0       pulse(0 {vdd} {t_first + tbit/2 - edge/2}    {edge} {edge} {tbit/2 - edge} {tbit} 5)
vsclk1  sclk1   sclk0   pulse(0 {vdd} {t_partial + tbit/2 - edge/2}  {edge} {edge} {tbit/2 - edge} {tbit} 3)
vsclk2  sclk2   sclk1   pulse(0 {vdd} {t_word + tbit/2 - edge/2}     {edge} {edge} {tbit/2 - edge} {tbit} 5)
vsclk3  sclk3   sclk2   pulse(0 {vdd} {t_read - tbit/2 - edge/2}     {edge} {edge} {tbit/2 - edge} {tbit} 1)
vsclk4  sclksrc sclk3   pulse(0 {vdd} {t_read + tbit/2 - edge/2}     {edge} {edge} {tbit/2 - edge} {tbit} 4)
rsclk   sclksrc sclk    1k

* tester input on sdo
rsdo    sdo_q   sdo     1k
ctester sdo     vss     5p

* ------------------------------------------------------------------------------
* Trim register, Icarus through d_cosim
* ------------------------------------------------------------------------------

* rst_n is read against half the register's supply, with a band in which it is
* unknown. It is then unknown while the supply is off and falls to zero as the
* supply comes up, which gives Icarus the falling edge that the asynchronous
* reset acts on. The other pins have one threshold, so that an edge never
* passes through unknown, which Verilog would count as a second edge.
rhalf1  vdd     half    100k
rhalf2  half    vss     100k
areset  [%vd(rst_n half)] [rst_n_d] supplied_input
.model  supplied_input  adc_bridge in_low=-0.1 in_high=0.1 rise_delay=50p fall_delay=50p
aport   [sclk sdi sle] [sclk_d sdi_d sle_d] cmos_input
.model  cmos_input      adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Ports in the module's order, trim most significant bit first. The delay and
* the output edges are those of the kit's sky130_fd_sc_hd__dfrtp_1 at tt into
* one buffer (0.35 ns from clock to output, 35 ps from 20% to 80%).
aregister [rst_n_d sclk_d sdi_d sle_d] [sdo_d q4 q3 q2 q1 q0] trim_reg
.model  trim_reg        d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_reg.vvp"] delay=0.35n

aoutput [sdo_d q4 q3 q2 q1 q0] [sdo_q trim4 trim3 trim2 trim1 trim0] cmos_output
.model  cmos_output     dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* the kit's buffers drive the trim pins on the macro's own supply
xdrive0 trim0   vss     vss     vdd     vdd     t0      sky130_fd_sc_hd__buf_2
xdrive1 trim1   vss     vss     vdd     vdd     t1      sky130_fd_sc_hd__buf_2
xdrive2 trim2   vss     vss     vdd     vdd     t2      sky130_fd_sc_hd__buf_2
xdrive3 trim3   vss     vss     vdd     vdd     t3      sky130_fd_sc_hd__buf_2
xdrive4 trim4   vss     vss     vdd     vdd     t4      sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Times for the measurements
* ------------------------------------------------------------------------------

.csparam vdd_level    = {vdd}
.csparam tone_start   = {tone_delay}
.csparam window_start = {bw5_toggle + 1u}
.csparam window_stop  = {bw5_toggle + 3u}
.csparam t_mode       = {bw5_toggle}
.csparam t_refused    = {t_word - tbit}
.csparam t_read       = {t_read}
.csparam tbit         = {tbit}
.csparam t_release    = {pd_release}

.control
option num_threads=1
save v(outp) v(outn) v(vctl) v(sigp) v(sign) v(t0) v(t1) v(t2) v(t3) v(t4) v(sdo) v(vcm) v(pd) v(bw5)
tran 0.5n $&window_stop 0 uic
let vctl_last = v(vctl)[length(v(vctl)) - 1]
set vctl_final = $&vctl_last

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------

* a line reads 0 below 10% of vdd and 1 above 90%
define code(b0, b1, b2, b3, b4, level) (b0 gt level) + 2*(b1 gt level) + 4*(b2 gt level) + 8*(b3 gt level) + 16*(b4 gt level)
define between(x, low, high) (x gt low) and (x lt high)
let low = 0.1*vdd_level
let high = 0.9*vdd_level

* held after code 12 and the partial word
meas tran refused0 find v(t0) at=$&t_refused
meas tran refused1 find v(t1) at=$&t_refused
meas tran refused2 find v(t2) at=$&t_refused
meas tran refused3 find v(t3) at=$&t_refused
meas tran refused4 find v(t4) at=$&t_refused
let code_refused = code(refused0, refused1, refused2, refused3, refused4, high)

* held at the end of the run
let last = length(time) - 1
let held0 = v(t0)[last]
let held1 = v(t1)[last]
let held2 = v(t2)[last]
let held3 = v(t3)[last]
let held4 = v(t4)[last]
let code_held = code(held0, held1, held2, held3, held4, high)

* sdo after the load edge and after each shift, most significant bit first
let t_sample = t_read
meas tran read4 find v(sdo) at=$&t_sample
let t_sample = t_read + tbit
meas tran read3 find v(sdo) at=$&t_sample
let t_sample = t_read + 2*tbit
meas tran read2 find v(sdo) at=$&t_sample
let t_sample = t_read + 3*tbit
meas tran read1 find v(sdo) at=$&t_sample
let t_sample = t_read + 4*tbit
meas tran read0 find v(sdo) at=$&t_sample
let code_read = code(read0, read1, read2, read3, read4, high)

let undecided = between(refused0, low, high) + between(refused1, low, high) + between(refused2, low, high)
let undecided = undecided + between(refused3, low, high) + between(refused4, low, high)
let undecided = undecided + between(held0, low, high) + between(held1, low, high) + between(held2, low, high)
let undecided = undecided + between(held3, low, high) + between(held4, low, high)
let undecided = undecided + between(read0, low, high) + between(read1, low, high) + between(read2, low, high)
let undecided = undecided + between(read3, low, high) + between(read4, low, high)

echo "code_refused = $&code_refused"
echo "code_held = $&code_held"
echo "code_read = $&code_read"
echo "undecided_levels = $&undecided"

* a wrong code voids the run
if undecided gt 0
  echo "Error: $&undecided trim or sdo levels sit between 10% and 90% of vdd"
end
if code_refused ne 12
  echo "Error: after code 12 and the partial word the held code is $&code_refused"
end
if code_held ne 13
  echo "Error: the code held at the end is $&code_held, not the reset code 13"
end
if code_read ne 13
  echo "Error: sdo read back $&code_read, not the held code 13"
end

* ------------------------------------------------------------------------------
* Control voltage before the tones
* ------------------------------------------------------------------------------

meas tran vctl_tone find v(vctl) at=$&tone_start
let unsettled = time*(abs(v(vctl) - vctl_tone) gt 0.001*vctl_tone)*(time lt tone_start)
let vctl_settle_us = vecmax(unsettled)*1e6
let vctl_drift_pct = 100*(vctl_last - vctl_tone)/vctl_tone
echo "vctl_settle_us = $&vctl_settle_us"
echo "vctl_drift_pct = $&vctl_drift_pct"

* ------------------------------------------------------------------------------
* Return from power-down
* ------------------------------------------------------------------------------

* vctl within 0.5% of its value at the tone start, and the output common mode
* within 10 mV of vcm, from the release of pd
meas tran pd_high find v(pd) at=$&t_release
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let away = (abs(v(vctl) - vctl_tone) gt 0.005*vctl_tone)*(time lt tone_start)
let late = time*(time ge t_release)*(away gt 0)
let wakeup_us = (vecmax(late) - t_release)*1e6
let away_cm = (abs(cm_error) gt 0.01)*(time lt tone_start)
let late_cm = time*(time ge t_release)*(away_cm gt 0)
let wakeup_cm_us = (vecmax(late_cm) - t_release)*1e6
meas tran outp_tone find v(outp) at=$&tone_start
meas tran outn_tone find v(outn) at=$&tone_start
meas tran vcm_tone find v(vcm) at=$&tone_start
let cm_error_mv = 1e3*((outp_tone + outn_tone)/2 - vcm_tone)
echo "wakeup_us = $&wakeup_us"
echo "wakeup_cm_us = $&wakeup_cm_us"
echo "cm_error_mv = $&cm_error_mv"
if pd_high lt 0.9*vdd_level
  echo "Error: pd reads $&pd_high V at its release, so the filter was never powered down"
end

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------

* two whole cycles of 1 MHz, a hundred of 50 MHz
linearize v(outp) v(outn) v(vcm) v(bw5)
let out = v(outp) - v(outn)
let window = (time ge window_start) and (time lt window_stop)
let count = mean(window)
let w1 = 2*pi*1e6
let w2 = 2*pi*50e6
let a1 = 2*sqrt(mean(window*out*sin(w1*time))^2 + mean(window*out*cos(w1*time))^2)/count
let a2 = 2*sqrt(mean(window*out*sin(w2*time))^2 + mean(window*out*cos(w2*time))^2)/count
let rejection = 20*log10(a1/a2)
let passband_mv = 1000*a1
echo "rejection_db = $&rejection"
echo "passband_mv = $&passband_mv"
echo "vctl_final = $vctl_final"

* ------------------------------------------------------------------------------
* Mode change
* ------------------------------------------------------------------------------

* Both tones repeat every microsecond, so a settled output equals itself a
* microsecond later. The output is settled once it stays within 1 mV (1% of
* the passband amplitude) of that and its common mode within 10 mV of vcm.
* The difference is judged at its earlier sample, which leaves the last
* microsecond of the run judged by the common mode alone.
meas tran bw5_before find v(bw5) at=$&tone_start
meas tran bw5_after find v(bw5) at=$&window_start
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let step = time[1] - time[0]
let shift = floor(1u/step + 0.5)
let first = floor(t_mode/step + 0.5)
let last = length(time) - 1
let stop = last - shift
let later_first = first + shift
set first = $&first
set stop = $&stop
set later_first = $&later_first
set last = $&last
let now = out[$first,$stop]
let later = out[$later_first,$last]
let when = time[$first,$stop]
let moving = vecmax(when*(abs(later - now) gt 0.001))
let moving = (moving gt t_mode)*moving + (moving le t_mode)*t_mode
let mode_settle_out_us = (moving - t_mode)*1e6
let away_cm = vecmax(time*(time ge t_mode)*(abs(cm_error) gt 0.01))
let away_cm = (away_cm gt t_mode)*away_cm + (away_cm le t_mode)*t_mode
let mode_settle_cm_us = (away_cm - t_mode)*1e6
let mode_settle_us = (mode_settle_out_us gt mode_settle_cm_us)*mode_settle_out_us + (mode_settle_out_us le mode_settle_cm_us)*mode_settle_cm_us
echo "mode_settle_us = $&mode_settle_us"
echo "mode_settle_out_us = $&mode_settle_out_us"
echo "mode_settle_cm_us = $&mode_settle_cm_us"
if (bw5_before lt 0.9*vdd_level) or (bw5_after gt 0.1*vdd_level)
  echo "Error: bw5 reads $&bw5_before V before the mode change and $&bw5_after V in the rejection window"
end
if moving ge window_start
  echo "Error: the output was still settling from the mode change at $&mode_settle_out_us us, inside the rejection window"
end
.endc
.end
