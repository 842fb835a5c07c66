loop  tuning loop gain broken at vctl, codes 0, 13 and 31
* ------------------------------------------------------------------------------
* loop.sp  tuning loop gain broken at vctl, codes 0, 13 and 31
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

vsupply vdd 0 dc {vdd}

* the top cell's wiring, with the probe between erramp and vctl
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea vdd vss bias
xmaster refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master
xerramp mn mp eaout vbea vdd vss erramp
xcore   inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss core
cwvctl  vctl    vss     150f
cwvbp   vbp     vss     150f
cwvbpc  vbpc    vss     150f
cwvbnc  vbnc    vss     150f
cwvbcm  vbcm    vss     150f
cwvbns  vbns    vss     150f
cwvbea  vbea    vss     20f
cwmp    mp      vss     20f
cwmn    mn      vss     20f

* Middlebrook double injection: series voltage, then shunt current
vinject vctl    eaout   dc 0 ac 0
iinject 0       eaout   dc 0 ac 0

.control
option num_threads=1
let worst = 1000
op
set supply = $&v(vdd)

foreach code 0 13 31
  let bits = $code
  let bit = 0
  while bit lt 5
    let level = $supply*(floor(bits/2^bit) - 2*floor(bits/2^(bit + 1)))
    set name = vt$&bit
    set value = $&level
    alter $name dc = $value
    let bit = bit + 1
  end

  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 1k 1G
  let tv = -v(eaout)/v(vctl)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1k 1G
  let ti = (1 + i(vinject))/(-i(vinject))
  let tv = {$voltage_plot}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac crossover when gain_db = 0 fall = 1
  meas ac phase_at find phase_deg at = crossover
  let margin = 180 + phase_at
  let dc_gain_db = gain_db[0]
  echo "pm_code$code = $&margin"
  let crossover_mhz = crossover/1e6
  echo "crossover_mhz_code$code = $&crossover_mhz"
  echo "dc_gain_db_code$code = $&dc_gain_db"
  if margin lt worst
    let worst = margin
  end
end

echo "pm_deg = $&worst"
.endc
.end
