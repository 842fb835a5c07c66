rtrim bench: master reference resistance at codes 13, 0 and 31
* ------------------------------------------------------------------------------
* rtrim.sp  trim span of the master reference resistor
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rtrim.spice

.param vdd=1.8
.param vcm=1.0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    source  0       {vcm+0.1}
rref    source  a       50
vhold   hold    0       {vcm}
vsense  hold    b       0

* ------------------------------------------------------------------------------
* Trim lines
* ------------------------------------------------------------------------------
vt0     line0   0       0
vt1     line1   0       0
vt2     line2   0       0
vt3     line3   0       0
vt4     line4   0       0
rt0     line0   t0      10k
rt1     line1   t1      10k
rt2     line2   t2      10k
rt3     line3   t3      10k
rt4     line4   t4      10k

xdut    a b t0 t1 t2 t3 t4 vdd vss rtrim

* ------------------------------------------------------------------------------
* Codes 13, 0 and 31
* ------------------------------------------------------------------------------
* Each op starts a new plot and hides the vectors of the last one, so every
* resistance is kept in a variable. alter takes no $& expansion, hence supply.
.control
option num_threads=1
op
let supply = v(vdd)
set supply = $&supply
echo "supply_v = $&supply"

* code 13
alter vt0 dc = $supply
alter vt1 dc = 0
alter vt2 dc = $supply
alter vt3 dc = $supply
alter vt4 dc = 0
op
let r13 = (v(a) - v(b)) / -i(vsense)
set r13 = $&r13

* code 0
alter vt0 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let r0 = (v(a) - v(b)) / -i(vsense)
set r0 = $&r0

* code 31
alter vt0 dc = $supply
alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
alter vt4 dc = $supply
op
let r31 = (v(a) - v(b)) / -i(vsense)
set r31 = $&r31

* figures
let r13_kohm = $r13 / 1000
let r0_kohm = $r0 / 1000
let r31_kohm = $r31 / 1000
let span_down_pct = 100 * ($r31 / $r13 - 1)
let span_up_pct = 100 * ($r0 / $r13 - 1)
echo "r13_kohm = $&r13_kohm"
echo "r0_kohm = $&r0_kohm"
echo "r31_kohm = $&r31_kohm"
echo "span_down_pct = $&span_down_pct"
echo "span_up_pct = $&span_up_pct"
.endc

.end
