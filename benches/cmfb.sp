cmfb  common-mode loop gain of node 1, node 2 and the master
* ------------------------------------------------------------------------------
* cmfb.sp  common-mode loop gain of node 1, node 2 and the master
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

vsupply vdd 0 dc {vdd}

* operating-point probe: a gate on vctl, drain and source at vss, because the
* bias's own replica is extracted and renumbered
xprobe  vss vctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bias and tuning loop
* ------------------------------------------------------------------------------

xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss bias
xerramp mn mp vctl vbea pd pdb vdd vss erramp

* ------------------------------------------------------------------------------
* Master, as in master.spice
* ------------------------------------------------------------------------------

* The master and the core are copied here because their own cells tie each
* sense tap to its amplifier input. Keep the copies in step with master.spice
* and core.spice.
xrtopd   refp     dpt      vdd      sky130_fd_pr__res_generic_pd__hv  w=1     l=50.0
xrtoph   dpt      dp       vss      sky130_fd_pr__res_high_po         w=1.41  l=17.4
xrmid    dp       dn       vss      sky130_fd_pr__res_high_po         w=1.41  l=40.0
xrboth   dn       dnb      vss      sky130_fd_pr__res_high_po         w=1.41  l=17.4
xrbotd   dnb      refn     vdd      sky130_fd_pr__res_generic_pd__hv  w=1     l=50.0
xota5    dp dn mp mn vcm vctl vbp vbpc vbnc vbcm vbns cms5 cmi5 vdd vss ota_master
xtrimp   refn mp t0 t1 t2 t3 t4 vdd vss rtrim
xtrimn   refp mn t0 t1 t2 t3 t4 vdd vss rtrim

* ------------------------------------------------------------------------------
* Core, as in core.spice
* ------------------------------------------------------------------------------

* The three node-1 transconductors share one sense tap (cms1) and one
* amplifier input (cmi1). Opening a single loop with the other two closed
* reads T/(1 + 2T), which can stay below unity and hide a poor margin.
xota1   inp     inn     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms1 cmi1 vdd vss ota
xota2   n1n     n1p     n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms1 cmi1 vdd vss ota
xota4   outn    outp    n1p     n1n     vcm vctl vbp vbpc vbnc vbcm vbns cms1 cmi1 vdd vss ota
xota3   n1p     n1n     outp    outn    vcm vctl vbp vbpc vbnc vbcm vbns cms3 cmi3 vdd vss ota

* C1 and C2, and their banks
xcaps   n1p n1n outp outn vss core_capacitors
xbanks  n1p n1n outp outn bw5 vdd vss core_banks

* The core's wire loads as estimated before its layout. This deck opens loops
* inside the core, so it simulates a schematic copy and not the extracted core.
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

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The DC equations also hold an untuned solution (vctl near 1.5 V, every
* common mode high). The nodesets steer the solver to the tuned state. Gmin
* stepping is skipped because it fails at most corners from these nodesets,
* so a point that direct Newton iteration misses comes from source stepping.
.nodeset v(vctl)=0.7 v(mp)=1.0 v(mn)=1.0 v(n1p)=1.0 v(n1n)=1.0 v(outp)=1.0 v(outn)=1.0
.options gminsteps=0

.control
option num_threads=1
save v(vcm) v(vctl) v(n1p) v(n1n) v(outp) v(outn) v(mp) v(mn)
+ v(cms1) v(cmi1) v(cms3) v(cmi3) v(cms5) v(cmi5) i(vinj1) i(vinj3) i(vinj5) v(vdd) v(bw5)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Tuned windows. Over the six corners vctl is 0.699 to 0.723 V here, and
* 0.639 to 0.781 V in the loop bench over codes 0 to 31. The master's output
* common mode is within 16 mV of vcm (0.613 to 0.825 V and 16 mV at the
* review's crossing corners). The windows leave room for mismatch and exclude the
* untuned solution by far.
let vctl_low     = 0.5
let vctl_high    = 1.0
let master_cm_mv = 50

* Each ac takes its own operating point. The gate of xprobe is vctl, so its
* vgs shows that the ac ran on the checked point.
let vctl_drift_mv = 5
set replica = @m.xprobe.msky130_fd_pr__nfet_01v8[vgs]

* 10 MHz mode, then the 5 MHz mode under bw5_ names
foreach mode 0 1
  if $mode eq 1
    set prefix = bw5_
  else
    set prefix = ""
  end
  alterparam bw5_level = $mode
  reset

  op
  let cm_error_node1_mv  = ((v(n1p) + v(n1n))/2 - v(vcm))*1e3
  let cm_error_node2_mv  = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let cm_error_master_mv = ((v(mp) + v(mn))/2 - v(vcm))*1e3
  let vctl_op = v(vctl)
  echo "{$prefix}vctl_op = $&vctl_op"
  echo "{$prefix}cm_error_node1_mv = $&cm_error_node1_mv"
  echo "{$prefix}cm_error_node2_mv = $&cm_error_node2_mv"
  echo "{$prefix}cm_error_master_mv = $&cm_error_master_mv"
  set vctl_checked = $&vctl_op

  set tuned = 1
  if vctl_op lt vctl_low
    set tuned = 0
  end
  if vctl_op gt vctl_high
    set tuned = 0
  end
  if abs(cm_error_master_mv) gt master_cm_mv
    set tuned = 0
  end
  if $tuned eq 0
    echo "error: {$prefix}operating point off the tuned state, vctl $&vctl_op V, master common mode $&cm_error_master_mv mV from vcm"
  end

  * A failed operating point ends in a transient one, which takes each
  * source at time zero, so the mode is checked at the pin.
  let bw5_pin = v(bw5)
  if abs(bw5_pin - $mode*v(vdd)) gt 0.1*v(vdd)
    echo "error: {$prefix}operating point with bw5 at $&bw5_pin V"
    set tuned = 0
  end

  * ----------------------------------------------------------------------------
  * Loop gain, one probe at a time
  * ----------------------------------------------------------------------------

  set probes  = ( 1 3 5 )
  set names   = ( node1 node2 master )
  set worst   = 1000
  set missing = 0
  set slot    = 0
  if $tuned eq 0
    set probes = ( 0 )
  end

  foreach probe $probes
    if $probe eq 0
      break
    end
    let count = $slot + 1
    set slot = $&count
    set name = $names[$slot]

    foreach other $probes
      alter vinj$other acmag = 0
      alter iinj$other acmag = 0
    end

    alter vinj$probe acmag = 1
    ac dec 40 10 10G
    let drift_v = abs($replica - $vctl_checked)*1e3
    let tv = -v(cms$probe)/v(cmi$probe)
    set voltage_plot = $curplot
    alter vinj$probe acmag = 0
    alter iinj$probe acmag = 1
    ac dec 40 10 10G
    let drift_i = abs($replica - $vctl_checked)*1e3
    let drift = max(drift_i, {$voltage_plot}.drift_v)
    if drift gt vctl_drift_mv
      echo "error: {$prefix}$name ac analysis left the checked operating point by $&drift mV on vctl"
      set tuned = 0
      break
    end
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
    meas ac {$prefix}xover_$name when gain_db = 0 fall = 1
    meas ac {$prefix}phase_$name find phase_deg at = {$prefix}xover_$name
    let margin = 180 + {$prefix}phase_$name
    let crossover_mhz = {$prefix}xover_$name/1e6

    * a later crossing can hold the least margin
    if falls gt 1
      meas ac {$prefix}xover_last_$name when gain_db = 0 fall = last
      meas ac {$prefix}phase_last_$name find phase_deg at = {$prefix}xover_last_$name
      let margin = min(margin, 180 + {$prefix}phase_last_$name)
    end

    echo "{$prefix}dc_gain_{$name}_db = $&dc_gain_db"
    if dc_sign lt 0
      echo "error: {$prefix}$name common-mode loop has positive feedback at dc"
      let count = $missing + 1
      set missing = $&count
    else
      if falls lt 1
        echo "error: {$prefix}$name common-mode loop gain never crosses 0 dB"
        let count = $missing + 1
        set missing = $&count
      else
        echo "{$prefix}pm_{$name}_deg = $&margin"
        echo "{$prefix}crossover_{$name}_mhz = $&crossover_mhz"
        echo "{$prefix}crossings_{$name} = $&falls"
        if margin lt $worst
          set worst = $&margin
        end
      end
    end
  end

  * ----------------------------------------------------------------------------
  * Least margin
  * ----------------------------------------------------------------------------

  if $tuned eq 0
    echo "error: {$prefix}pm_deg not given, an operating point is off the tuned state"
  else
    if $missing gt 0
      echo "error: {$prefix}pm_deg not given, a common-mode loop has no unity crossing"
    else
      echo "{$prefix}pm_deg = $worst"
    end
  end
end
.endc
.end
