loop  tuning loop gain at vctl, three codes and both modes
* ------------------------------------------------------------------------------
* loop.sp  tuning loop gain at vctl, three codes and both modes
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

* the top cell's wiring, with the probe between erramp and vctl
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss bias
xmaster refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master
xerramp mn mp eaout vbea pd pdb vdd vss erramp
xcore   inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5 core

* Middlebrook double injection: series voltage, then shunt current
vinject vctl    eaout   dc 0 ac 0
iinject 0       eaout   dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The DC equations also hold an untuned solution (vctl near 1.5 V, every
* common mode high). The nodesets steer the solver to the tuned state. Gmin
* stepping is skipped because it fails at most corners from these nodesets,
* so a point that direct Newton iteration misses comes from source stepping.
.nodeset v(vctl)=0.7 v(mp)=1.0 v(mn)=1.0 v(outp)=1.0 v(outn)=1.0
+ v(xcore.n1p)=1.0 v(xcore.n1n)=1.0
.options gminsteps=0

.control
option num_threads=1

* Tuned windows. Over the six corners and codes 0, 13 and 31, vctl is 0.639
* to 0.781 V and the master's output common mode is within 16 mV of vcm (0.613
* to 0.825 V and 16 mV at the review's crossing corners). The windows leave room for
* mismatch and exclude the untuned solution by far.
let vctl_low     = 0.5
let vctl_high    = 1.0
let master_cm_mv = 50

* Each ac takes its own operating point. The gate of xprobe is vctl, so its
* vgs shows that the ac ran on the checked point.
let vctl_drift_mv = 5
set replica = @m.xprobe.msky130_fd_pr__nfet_01v8[vgs]

let worst_0 = 1000
let worst_1 = 1000
set failed = 0
op
set supply = $&v(vdd)

* 10 MHz mode, then the 5 MHz mode under bw5_ names
foreach mode 0 1
  if $mode eq 1
    set prefix = bw5_
    set mode_name = 5
  else
    set prefix = ""
    set mode_name = 10
  end
  alterparam bw5_level = $mode
  reset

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

    * operating point at this code
    op
    let vctl_op = v(vctl)
    let cm_error_master_mv = ((v(mp) + v(mn))/2 - v(vcm))*1e3
    echo "{$prefix}vctl_op_code$code = $&vctl_op"
    echo "{$prefix}cm_error_master_mv_code$code = $&cm_error_master_mv"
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

    * A failed operating point ends in a transient one, which takes each
    * source at time zero, so the mode is checked at the pin.
    let bw5_pin = v(bw5)
    if abs(bw5_pin - $mode*v(vdd)) gt 0.1*v(vdd)
      set tuned = 0
    end

    if $tuned eq 0
      echo "error: code $code in the $mode_name MHz mode, operating point off the tuned state, vctl $&vctl_op V, master common mode $&cm_error_master_mv mV from vcm, bw5 $&bw5_pin V"
      set failed = 1
    else
      alter vinject acmag = 1
      alter iinject acmag = 0
      ac dec 40 1k 1G
      let drift_v = abs($replica - $vctl_checked)*1e3
      let tv = -v(eaout)/v(vctl)
      set voltage_plot = $curplot
      alter vinject acmag = 0
      alter iinject acmag = 1
      ac dec 40 1k 1G
      let drift_i = abs($replica - $vctl_checked)*1e3
      let drift = max(drift_i, {$voltage_plot}.drift_v)
      if drift gt vctl_drift_mv
        echo "error: code $code in the $mode_name MHz mode, ac analysis left the checked operating point by $&drift mV on vctl"
        set failed = 1
      else
        let ti = (1 + i(vinject))/(-i(vinject))
        let tv = {$voltage_plot}.tv
        let loopgain = (tv*ti - 1)/(tv + ti + 2)
        let gain_db = db(loopgain)
        let phase_deg = 180/pi*cph(loopgain)
        let dc_gain_db = gain_db[0]
        echo "{$prefix}dc_gain_db_code$code = $&dc_gain_db"

        * With the error amplifier's inputs swapped the margin reads above 180 deg.
        if real(loopgain[0]) lt 0
          echo "error: code $code in the $mode_name MHz mode, tuning loop has positive feedback at dc"
          set failed = 1
        else
          meas ac crossover when gain_db = 0 fall = 1
          meas ac phase_at find phase_deg at = crossover
          let margin = 180 + phase_at
          echo "{$prefix}pm_code$code = $&margin"
          let crossover_mhz = crossover/1e6
          echo "{$prefix}crossover_mhz_code$code = $&crossover_mhz"
          if margin lt worst_$mode
            let worst_$mode = margin
          end
        end
      end
    end
  end
end

if $failed eq 1
  echo "error: pm_deg and bw5_pm_deg not given, see the errors above"
else
  echo "pm_deg = $&worst_0"
  echo "bw5_pm_deg = $&worst_1"
end
.endc
.end
