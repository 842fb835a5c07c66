* ------------------------------------------------------------------------------
* fixture.spice  bench sources and loads around the filter
* ------------------------------------------------------------------------------
* The deck supplies vdd (a source named vsupply) and the device under test.
* Trim code 13, the reset code, unless the deck sets b0..b4.

* levels above the cells
.include spice/master.spice
.include spice/puktunedfilter.spice

.param vcm_level = 1.0
.param vref      = 0.2
.param b0 = 1 b1 = 0 b2 = 1 b3 = 1 b4 = 0
.param tone_amp  = 0    tone_freq  = 1Meg  tone_delay  = 0
.param tone2_amp = 0    tone2_freq = 50Meg tone2_delay = 0

* references start at these levels and reach their own after ref_delay
.param vcm_start  = {vcm_level}
.param refp_start = {vcm_level + vref/2}
.param refn_start = {vcm_level - vref/2}
.param ref_delay  = 1n  ref_rise = 1u

* ground return, so supply current can be read on both rails
vground vss 0 dc 0

* common mode and references, 50 ohm each
vcmref  vcmsrc  0       dc {vcm_level}
+ pwl(0 {vcm_start} {ref_delay} {vcm_start} {ref_delay + ref_rise} {vcm_level})
rvcm    vcmsrc  vcm     50
vrefp   refpsrc 0       dc {vcm_level + vref/2}
+ pwl(0 {refp_start} {ref_delay} {refp_start} {ref_delay + ref_rise} {vcm_level + vref/2})
rrefp   refpsrc refp    50
vrefn   refnsrc 0       dc {vcm_level - vref/2}
+ pwl(0 {refn_start} {ref_delay} {refn_start} {ref_delay + ref_rise} {vcm_level - vref/2})
rrefn   refnsrc refn    50

* bias current into the macro
ibias   vdd     ibias   dc 10u

* trim lines, 10 kohm each
vt0     t0src   0       dc {b0*vdd}
vt1     t1src   0       dc {b1*vdd}
vt2     t2src   0       dc {b2*vdd}
vt3     t3src   0       dc {b3*vdd}
vt4     t4src   0       dc {b4*vdd}
rt0     t0src   t0      10k
rt1     t1src   t1      10k
rt2     t2src   t2      10k
rt3     t3src   t3      10k
rt4     t4src   t4      10k

* signal, 1 kohm differential around vcm
vsigp   sigp    sigp2   dc 0 ac 0.5     sin(0 {tone_amp/2} {tone_freq} {tone_delay})
vsign   sign    sign2   dc 0 ac 0.5 180 sin(0 {-tone_amp/2} {tone_freq} {tone_delay})
vsigp2  sigp2   vcmsrc  dc 0            sin(0 {tone2_amp/2} {tone2_freq} {tone2_delay})
vsign2  sign2   vcmsrc  dc 0            sin(0 {-tone2_amp/2} {tone2_freq} {tone2_delay})
rsigp   sigp    inp     500
rsign   sign    inn     500

* ADC sampling capacitance
cadcp   outp    vss     1p
cadcn   outn    vss     1p
