cmfb  common-mode loop gain of node 1, node 2 and the master
* ------------------------------------------------------------------------------
* cmfb.sp  common-mode loop gain of node 1, node 2 and the master
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

vsupply vdd 0 dc {vdd}

* ------------------------------------------------------------------------------
* Bias and tuning loop
* ------------------------------------------------------------------------------

xbias   ibias vctl vbp vbpc vbnc vbcm vbea vdd vss bias
xerramp mn mp vctl vbea vdd vss erramp
cwvctl  vctl    vss     150f
cwvbp   vbp     vss     150f
cwvbpc  vbpc    vss     150f
cwvbnc  vbnc    vss     150f
cwvbcm  vbcm    vss     150f
cwvbea  vbea    vss     20f
cwmp    mp      vss     20f
cwmn    mn      vss     20f

* ------------------------------------------------------------------------------
* Master, as in master.spice
* ------------------------------------------------------------------------------

rtop     refp     dp                rpdiff                       w=1     l=70.3
xrmid    dp       dn       vss      sky130_fd_pr__res_high_po    w=1.41  l=52.6
rbot     dn       refn              rpdiff                       w=1     l=70.3
xota5    dp dn mp mn vcm vctl vbp vbpc vbnc vbcm cms5 cmi5 vdd vss ota
xtrimp   refn mp t0 t1 t2 t3 t4 vdd vss rtrim
xtrimn   refp mn t0 t1 t2 t3 t4 vdd vss rtrim

* ------------------------------------------------------------------------------
* Core, as in core.spice
* ------------------------------------------------------------------------------

* The three node-1 transconductors share one sense tap (cms1) and one
* amplifier input (cmi1). Opening a single loop with the other two closed
* reads T/(1 + 2T), which can stay below unity and hide a poor margin.
xota1   inp     inn     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm cms1 cmi1 vdd vss ota
xota2   n1n     n1p     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm cms1 cmi1 vdd vss ota
xota4   outn    outp    n1p     n1n     vcm vctl vbp vbpc vbnc vbcm cms1 cmi1 vdd vss ota
xota3   n1p     n1n     outp    outn    vcm vctl vbp vbpc vbnc vbcm cms3 cmi3 vdd vss ota

* C1 and C2, unit for unit as in core.spice
xc1p00 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p01 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p02 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p03 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p04 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p05 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p06 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p07 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p08 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p09 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p10 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p11 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1p12 n1p   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n00 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n01 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n02 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n03 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n04 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n05 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n06 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n07 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n08 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n09 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n10 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n11 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n12 n1n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xc2p00 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p01 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p02 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p03 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p04 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p05 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p06 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p07 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p08 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p09 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p10 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p11 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p12 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p13 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p14 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p15 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p16 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p17 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p18 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p19 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p20 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p21 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p22 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p23 outp  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n00 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n01 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n02 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n03 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n04 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n05 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n06 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n07 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n08 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n09 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n10 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n11 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n12 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n13 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n14 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n15 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n16 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n17 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n18 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n19 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n20 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n21 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n22 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n23 outn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* core wire loads
cwn1p   n1p     vss     30f
cwn1n   n1n     vss     30f
cwoutp  outp    vss     30f
cwoutn  outn    vss     30f

* ------------------------------------------------------------------------------
* Middlebrook probes, series voltage then shunt current
* ------------------------------------------------------------------------------

vinj1   cmi1    cms1    dc 0 ac 0
iinj1   0       cms1    dc 0 ac 0
vinj3   cmi3    cms3    dc 0 ac 0
iinj3   0       cms3    dc 0 ac 0
vinj5   cmi5    cms5    dc 0 ac 0
iinj5   0       cms5    dc 0 ac 0

.control
option num_threads=1
save v(vcm) v(vctl) v(n1p) v(n1n) v(outp) v(outn) v(mp) v(mn)
+ v(cms1) v(cmi1) v(cms3) v(cmi3) v(cms5) v(cmi5) i(vinj1) i(vinj3) i(vinj5)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let cm_error_node1_mv  = ((v(n1p) + v(n1n))/2 - v(vcm))*1e3
let cm_error_node2_mv  = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let cm_error_master_mv = ((v(mp) + v(mn))/2 - v(vcm))*1e3
let vctl_op = v(vctl)
echo "vctl_op = $&vctl_op"
echo "cm_error_node1_mv = $&cm_error_node1_mv"
echo "cm_error_node2_mv = $&cm_error_node2_mv"
echo "cm_error_master_mv = $&cm_error_master_mv"

* ------------------------------------------------------------------------------
* Loop gain, one probe at a time
* ------------------------------------------------------------------------------

set probes  = ( 1 3 5 )
set names   = ( node1 node2 master )
set worst   = 1000
set missing = 0
set slot    = 0

foreach probe $probes
  let count = $slot + 1
  set slot = $&count
  set name = $names[$slot]

  foreach other $probes
    alter vinj$other acmag = 0
    alter iinj$other acmag = 0
  end

  alter vinj$probe acmag = 1
  ac dec 40 10 10G
  let tv = -v(cms$probe)/v(cmi$probe)
  set voltage_plot = $curplot
  alter vinj$probe acmag = 0
  alter iinj$probe acmag = 1
  ac dec 40 10 10G
  let ti = (1 + i(vinj$probe))/(-i(vinj$probe))
  let tv = {$voltage_plot}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let dc_gain_db = gain_db[0]
  let dc_sign = real(loopgain[0])

  * count falling 0 dB crossings
  let above = gain_db gt 0
  let last = length(above) - 1
  let before = last - 1
  set last = $&last
  set before = $&before
  let early = above[0,$before]
  let late = above[1,$last]
  let falls = mean(early*(1 - late))*length(early)

  * Every measure has its own name, because a failed one keeps an old value.
  * A missing crossing fails them, and the lines below that use them void
  * the run.
  meas ac xover_first_$name when gain_db = 0 fall = 1
  meas ac xover_last_$name when gain_db = 0 fall = last
  meas ac phase_first_$name find phase_deg at = xover_first_$name
  meas ac phase_last_$name find phase_deg at = xover_last_$name
  let margin = min(180 + phase_first_$name, 180 + phase_last_$name)
  let crossover_mhz = xover_first_$name/1e6

  echo "dc_gain_{$name}_db = $&dc_gain_db"
  if dc_sign lt 0
    echo "error: $name common-mode loop has positive feedback at dc"
    let count = $missing + 1
    set missing = $&count
  else
    if falls lt 1
      echo "error: $name common-mode loop gain never crosses 0 dB"
      let count = $missing + 1
      set missing = $&count
    else
      echo "pm_{$name}_deg = $&margin"
      echo "crossover_{$name}_mhz = $&crossover_mhz"
      echo "crossings_{$name} = $&falls"
      if margin lt $worst
        set worst = $&margin
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Least margin
* ------------------------------------------------------------------------------

if $missing gt 0
  echo "error: pm_deg not given, a common-mode loop has no unity crossing"
else
  echo "pm_deg = $worst"
end
.endc
.end
