erramp input common-mode sweep
* ------------------------------------------------------------------------------
* erramp_cm.sp  erramp gain and offset against input common mode
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/erramp.spice

.param vdd=1.8 vcm=1.0 vhold=0.9

* supplies and bias unit
vdd    vdd   0 {vdd}
vbs    vbs   0 {vdd}
ibias  vbs   vbea 10u
xbias  vbea  vbea 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master outputs through their resistance
vcm    cm    0 {vcm}
vac    stim  cm dc 0 ac 1
rinp   stim  inp 12k

* DC servo holds out at vhold and opens the loop above 1 mHz
eservo fb    0 vol='v(cm) + v(out) - vhold'
lservo fb    hold 1e9
cservo hold  0 1
rinn   hold  inn 12k

cload  out   0 3p
xamp   inp inn out vbea 0 vdd vdd 0 erramp

.control
option num_threads=1
let gain_min = 1000
let offset_max = 0
let vcm_now = 0.8
while vcm_now < 1.2001
  alter vcm dc = vcm_now
  op
  let offset_op = abs(v(inp) - v(inn)) * 1000
  set offset_text = $&offset_op
  ac lin 1 1 1
  let gain = db(mag(v(out)))
  let offset = $offset_text
  echo "vcm = $&vcm_now  gain_db = $&gain  offset_mv = $&offset"
  if gain < gain_min
    let gain_min = gain
  end
  if offset > offset_max
    let offset_max = offset
  end
  let vcm_now = vcm_now + 0.05
end
echo "gain_db_min = $&gain_min"
echo "offset_mv_max = $&offset_max"
.endc

.end
