* ------------------------------------------------------------------------------
* surround.spice  references, bias, signal and ADC load around the filter
* ------------------------------------------------------------------------------
* The deck supplies vdd (a source named vsupply), the device under test and
* the drive of its trim pins.

* the level above the cells
.include spice/puktunedfilter.spice

.param vcm_level = 1.0
.param vref      = 0.2
.param tone_amp  = 0    tone_freq  = 1Meg  tone_delay  = 0
.param tone2_amp = 0    tone2_freq = 50Meg tone2_delay = 0

* references start at these levels and reach their own after ref_delay
.param vcm_start  = {vcm_level}
.param refp_start = {vcm_level + vref/2}
.param refn_start = {vcm_level - vref/2}
.param ref_delay  = 1n  ref_rise = 1u

* ground return, so supply current can be read on both rails
vground vss 0 dc 0

* Common-mode step: vcmref, and with it vcm and the inputs' common mode, moves
* by cm_step at cm_step_time. The defaults leave it still.
.param cm_step = 0  cm_step_time = 1  cm_step_edge = 2n

* common mode and references, 50 ohm each
vcmref  vcmsrc  0       dc {vcm_level}
+ pwl(0 {vcm_start} {ref_delay} {vcm_start} {ref_delay + ref_rise} {vcm_level}
+     {cm_step_time} {vcm_level} {cm_step_time + cm_step_edge} {vcm_level + cm_step})
rvcm    vcmsrc  vcm     50
vrefp   refpsrc 0       dc {vcm_level + vref/2}
+ pwl(0 {refp_start} {ref_delay} {refp_start} {ref_delay + ref_rise} {vcm_level + vref/2})
rrefp   refpsrc refp    50
vrefn   refnsrc 0       dc {vcm_level - vref/2}
+ pwl(0 {refn_start} {ref_delay} {refn_start} {ref_delay + ref_rise} {vcm_level - vref/2})
rrefn   refnsrc refn    50

* bias current into the macro
ibias   vdd     ibias   dc 10u

* signal, 1 kohm differential around vcm
vsigp   sigp    sigp2   dc 0 ac 0.5     sin(0 {tone_amp/2} {tone_freq} {tone_delay})
vsign   sign    sign2   dc 0 ac 0.5 180 sin(0 {-tone_amp/2} {tone_freq} {tone_delay})
vsigp2  sigp2   vcmsrc  dc 0            sin(0 {tone2_amp/2} {tone2_freq} {tone2_delay})
vsign2  sign2   vcmsrc  dc 0            sin(0 {-tone2_amp/2} {tone2_freq} {tone2_delay})
rsigp   sigp    inp     500
rsign   sign    inn     500

* Power-down through 10 kohm: pd_level before pd_assert, high from pd_assert
* to pd_release, low after it. The defaults leave the filter running.
.param pd_level = 0  pd_assert = 1  pd_release = 2  pd_edge = 2n
vpd     pdsrc   0       dc {pd_level*vdd}
+ pwl(0 {pd_level*vdd} {pd_assert} {pd_level*vdd} {pd_assert + pd_edge} {vdd}
+     {pd_release} {vdd} {pd_release + pd_edge} 0)
rpd     pdsrc   pd      10k

* Cutoff mode through 10 kohm: bw5_level up to bw5_toggle, the other level
* after it. The defaults hold the 10 MHz mode.
.param bw5_level = 0  bw5_toggle = 1  bw5_edge = 2n
vbw5    bw5src  0       dc {bw5_level*vdd}
+ pwl(0 {bw5_level*vdd} {bw5_toggle} {bw5_level*vdd} {bw5_toggle + bw5_edge} {(1 - bw5_level)*vdd})
rbw5    bw5src  bw5     10k

* ADC sampling capacitance
cadcp   outp    vss     1p
cadcn   outn    vss     1p
