mode_switch  cutoff mode change of the running filter, both ways
* ------------------------------------------------------------------------------
* mode_switch.sp  cutoff mode change of the running filter, both ways
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

* 20 mV peak differential at the new cutoff, running from time zero
.param tone_amp = 0.02 tone_freq = 5Meg

* The run ends 11 us after the edge, so an output that never settles reads
* past the row's 10 us.
.param bw5_toggle = 1u run_stop = 12u

vsupply vdd 0 dc {vdd}
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Each run starts from the tuned operating point, not from power-up. The DC
* equations also hold an untuned solution (vctl near 1.5 V, every common mode
* high), so the nodesets steer the solver and the control block checks the
* point, as in the loop bench.
.nodeset v(vctl)=0.7 v(xdut.mp)=1.0 v(xdut.mn)=1.0 v(outp)=1.0 v(outn)=1.0
+ v(xdut.xcore.n1p)=1.0 v(xdut.xcore.n1n)=1.0
.options gminsteps=0

.csparam t_edge    = {bw5_toggle}
.csparam t_stop    = {run_stop}
.csparam tone_size = {tone_amp}
.csparam vdd_level = {vdd}

.control
option num_threads=1
save v(outp) v(outn) v(vcm) v(vctl) v(xdut.mp) v(xdut.mn) v(bw5)

* Settled once the output common mode stays within 10 mV of vcm and the
* tone's phasor, taken over each whole cycle from the edge, stays within 1%
* of the phasor of the run's last cycle, with the cycle's differential mean
* counted in the same 1%. 1% is 0.09 dB or 0.6 deg, about
* what a 1% shift of the cutoff gives at the cutoff. A cycle is judged at its
* end, so the figure can read up to one tone period late.
let tolerance = 0.01
let cm_limit  = 0.01

* tuned windows of the loop bench, vctl steady up to the edge, and the mode
* read at the pin, because a failed operating point ends in a transient one
let vctl_low     = 0.5
let vctl_high    = 1.0
let master_cm_mv = 50
let vctl_steady  = 0.001

set failed = 0

* 10 MHz to 5 MHz, then from the 5 MHz mode back to 10 MHz
foreach level 0 1
  if $level eq 1
    alterparam bw5_level = 1
    alterparam tone_freq = 10Meg
    reset
    set name = up
  else
    set name = down
  end
  tran 2n $&t_stop 0 4n
  linearize v(outp) v(outn) v(vcm) v(vctl) v(xdut.mp) v(xdut.mn) v(bw5)

  * operating point at the start, and vctl just before the edge
  let last = length(time) - 1
  let vctl_start = v(vctl)[0]
  let bw5_start = v(bw5)[0]
  let bw5_end = v(bw5)[last]
  let cm_master_mv = 1e3*((v(xdut.mp)[0] + v(xdut.mn)[0])/2 - v(vcm)[0])
  meas tran vctl_edge_$name find v(vctl) at = $&t_edge
  let drift = abs(vctl_edge_$name - vctl_start)/vctl_start
  set tuned = 1
  if vctl_start lt vctl_low
    set tuned = 0
  end
  if vctl_start gt vctl_high
    set tuned = 0
  end
  if abs(cm_master_mv) gt master_cm_mv
    set tuned = 0
  end
  if drift gt vctl_steady
    set tuned = 0
  end
  if abs(bw5_start - $level*vdd_level) gt 0.1*vdd_level
    set tuned = 0
  end
  if abs(bw5_end - (1 - $level)*vdd_level) gt 0.1*vdd_level
    set tuned = 0
  end

  if $tuned eq 0
    echo "error: $name run off the tuned state or the mode, vctl $&vctl_start V moving by $&drift before the edge, master common mode $&cm_master_mv mV from vcm, bw5 $&bw5_start V to $&bw5_end V"
    set failed = 1
  else
    let frequency = 5e6*(1 + $level)
    let period = 1/frequency
    let omega = 2*pi*frequency
    let step = time[1] - time[0]
    let out = v(outp) - v(outn)
    let cm = (v(outp) + v(outn))/2 - v(vcm)
    let cycles = floor((time[last] - t_edge)/period + 0.01)

    * Windows run between midpoints of the samples, so each holds exactly
    * one period of them and the demodulation stays coherent.
    let start = t_edge + (cycles - 1)*period - step/2
    let window = (time gt start) and (time lt start + period)
    let re_end = 2*mean(window*out*cos(omega*time))/mean(window)
    let im_end = 2*mean(window*out*sin(omega*time))/mean(window)
    let mean_end = mean(window*out)/mean(window)
    let size_end = sqrt(re_end^2 + im_end^2)

    * cycle by cycle from the edge
    let unsettled = t_edge
    let cycle = 0
    while cycle lt cycles
      let start = t_edge + cycle*period - step/2
      let window = (time gt start) and (time lt start + period)
      let re = 2*mean(window*out*cos(omega*time))/mean(window)
      let im = 2*mean(window*out*sin(omega*time))/mean(window)
      let offset = mean(window*out)/mean(window)
      if sqrt((re - re_end)^2 + (im - im_end)^2 + (offset - mean_end)^2) gt tolerance*size_end
        let unsettled = t_edge + (cycle + 1)*period
      end
      let cycle = cycle + 1
    end
    let tone_us = (unsettled - t_edge)*1e6

    * output common mode
    let late = vecmax(time*(time ge t_edge)*(abs(cm) gt cm_limit))
    let late = (late gt t_edge)*late + (late le t_edge)*t_edge
    let cm_us = (late - t_edge)*1e6
    let cm_end_mv = 1e3*cm[last]
    let cm_peak_mv = 1e3*vecmax(abs(cm)*(time ge t_edge))

    let switch_us = (tone_us gt cm_us)*tone_us + (tone_us le cm_us)*cm_us
    let gain_db = 20*log10(size_end/tone_size)
    let phase_deg = 180/pi*ph(im_end + j(re_end))
    let vctl_shift_pct = 100*(v(vctl)[last] - vctl_start)/vctl_start
    echo "switch_{$name}_us = $&switch_us"
    echo "tone_{$name}_us = $&tone_us"
    echo "cm_{$name}_us = $&cm_us"
    echo "cm_peak_{$name}_mv = $&cm_peak_mv"
    echo "cm_end_{$name}_mv = $&cm_end_mv"
    echo "gain_{$name}_db = $&gain_db"
    echo "phase_{$name}_deg = $&phase_deg"
    echo "vctl_shift_{$name}_pct = $&vctl_shift_pct"
    set switch_$name = $&switch_us
    set cm_end_$name = $&cm_end_mv
  end
end

* ------------------------------------------------------------------------------
* Worse direction
* ------------------------------------------------------------------------------

if $failed eq 1
  echo "error: switch_us not given, see the errors above"
else
  let down = $switch_down
  let up = $switch_up
  let switch_us = (down gt up)*down + (down le up)*up
  let cm_down = abs($cm_end_down)
  let cm_up = abs($cm_end_up)
  let cm_error_mv = (cm_down gt cm_up)*cm_down + (cm_down le cm_up)*cm_up
  echo "switch_us = $&switch_us"
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
