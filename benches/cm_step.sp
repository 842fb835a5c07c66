cm_step  common-mode step response of the running filter
* ------------------------------------------------------------------------------
* cm_step.sp  common-mode step response of the running filter
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/erramp.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

* 20 mV steps at step_time, one run each. vcmref's own ramp ends at 1.001 us,
* and its PWL points must stay in order, so the edge comes later.
.param step_size = 0.02  step_time = 2u  step_edge = 2n
.param cm_step_time = {step_time}  cm_step_edge = {step_edge}

* The run ends 5 us after the edge, so a response that never settles reads
* past the row's 3 us, and the last us, which gives the final value, starts
* 4 us after the edge, where every corner has settled within 1.4 us.
.param run_stop = 7u

* Supply step, set by the control block for its own run. It goes down unless
* that would leave the 1.62 V to 1.98 V range.
.param supply_step = 0

vsupply vdd 0 dc {vdd}
+ pwl(0 {vdd} {step_time} {vdd} {step_time + step_edge} {vdd + supply_step})
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Each run starts from the tuned operating point, not from power-up. The DC
* equations also hold an untuned solution (vctl near 1.5 V, every common mode
* high), so the nodesets steer the solver and the control block checks the
* point, as in the loop bench.
* Node 1 is named for the hierarchical netlist and for the macro's flat
* extraction; ngspice warns about the pair that is not there and goes on.
.nodeset v(vctl)=0.7 v(xdut.mp)=1.0 v(xdut.mn)=1.0 v(outp)=1.0 v(outn)=1.0
+ v(xdut.xcore.n1p)=1.0 v(xdut.xcore.n1n)=1.0 v(xdut.xcore_n1p)=1.0 v(xdut.xcore_n1n)=1.0
.options gminsteps=0

.csparam t_edge    = {step_time}
.csparam t_stop    = {run_stop}
.csparam size      = {step_size}
.csparam vdd_level = {vdd}

.control
option num_threads=1
save v(outp) v(outn) v(vcm) v(vdd) v(vctl) v(xdut.mp) v(xdut.mn)

* Settled once the output common mode stays within 1% of the step of its own
* final value, the mean of the run's last microsecond. Its static error to
* vcm is judged by pd_wakeup and mode_switch, not here.
let band = 0.01*size
let tail = 1u
let far_time = 10*t_stop

* tuned windows of the loop bench, and vctl steady up to the edge
let vctl_low     = 0.5
let vctl_high    = 1.0
let master_cm_mv = 50
let vctl_steady  = 0.001

let supply_jump = -size
if vdd_level - size lt 1.62 - 1e-6
  let supply_jump = size
end

set failed = 0

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------

* vcmref first, then the supply
foreach run 0 1
  if $run eq 0
    set name = input
    alterparam cm_step = $&size
    alterparam supply_step = 0
  else
    set name = supply
    alterparam cm_step = 0
    alterparam supply_step = $&supply_jump
  end
  reset
  tran 1n $&t_stop 0 2n
  linearize v(outp) v(outn) v(vcm) v(vdd) v(vctl) v(xdut.mp) v(xdut.mn)

  * operating point at the start, vctl just before the edge, and the step
  let last = length(time) - 1
  let vctl_start = v(vctl)[0]
  let cm_master_mv = 1e3*((v(xdut.mp)[0] + v(xdut.mn)[0])/2 - v(vcm)[0])
  meas tran vctl_edge_$name find v(vctl) at = $&t_edge
  let drift = abs(vctl_edge_$name - vctl_start)/vctl_start
  if $run eq 0
    let applied = v(vcm)[last] - v(vcm)[0]
    let wanted = size
  else
    let applied = v(vdd)[last] - v(vdd)[0]
    let wanted = supply_jump
  end
  let applied_mv = 1e3*applied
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
  if abs(applied - wanted) gt 0.1*size
    set tuned = 0
  end

  if $tuned eq 0
    echo "error: $name run off the tuned state or its step, vctl $&vctl_start V moving by $&drift before the edge, master common mode $&cm_master_mv mV from vcm, step $&applied_mv mV"
    set failed = 1
  else
    let cm = (v(outp) + v(outn))/2
    let after = time ge t_edge
    let before = (time ge t_edge - 100n) and (time lt t_edge)
    let ending = time ge t_stop - tail
    let cm_start = mean(before*cm)/mean(before)
    let cm_final = mean(ending*cm)/mean(ending)
    let error = cm - cm_final

    * last sample outside the band
    let late = vecmax(time*after*(abs(error) gt band))
    let late = (late gt t_edge)*late + (late le t_edge)*t_edge
    let settle_us = (late - t_edge)*1e6

    if $run eq 0
      * excursion beyond the final value, against the final change
      let change = cm_final - cm_start
      let change_mv = 1e3*change
      if abs(change) lt 0.5*size
        echo "error: the output common mode moved by $&change_mv mV for a 20 mV step of vcm"
        set failed = 1
      else
        let direction = change/abs(change)
        let beyond = vecmax(direction*error*after)
        let beyond = (beyond gt 0)*beyond
        let overshoot_pct = 100*beyond/abs(change)

        * The step also enters at the inputs' common mode and the amplifiers'
        * vcm gates, which can swell the first overshoot. The far-side
        * extremum that follows, against the overshoot, is the loop's own
        * decay ratio.
        let ring_pct = 0
        if beyond ge band
          let toward = direction*error
          let at_peak = after*(toward ge beyond)
          let peak_time = vecmin(time*at_peak + (1 - at_peak)*far_time)
          let crossed = (time gt peak_time)*(toward le 0)
          let first_cross = vecmin(time*crossed + (1 - crossed)*far_time)
          let back = (time gt first_cross)*(toward gt 0)
          let second_cross = vecmin(time*back + (1 - back)*far_time)
          let lobe = (time ge first_cross)*(time lt second_cross)
          let far = vecmax(-toward*lobe)
          let ring_pct = 100*(far gt 0)*far/beyond
        end
        echo "cm_input_overshoot_pct = $&overshoot_pct"
        echo "cm_input_settle_us = $&settle_us"
        echo "cm_input_change_mv = $&change_mv"
        echo "cm_input_ring_pct = $&ring_pct"
        set overshoot_input = $&overshoot_pct
        set settle_input = $&settle_us
      end
    else
      * largest excursion, then the first extremum on the far side of the
      * final value, up to the next crossing back
      let peak = vecmax(abs(error)*after)
      let peak_mv = 1e3*peak
      let shift_mv = 1e3*(cm_final - cm_start)
      if peak lt band
        let overshoot_pct = 0
        let settle_us = 0
      else
        let at_peak = after*(abs(error) ge peak)
        let peak_time = vecmin(time*at_peak + (1 - at_peak)*far_time)
        let side = mean(error*at_peak)/mean(at_peak)
        let side = side/abs(side)
        let toward = side*error
        let crossed = (time gt peak_time)*(toward le 0)
        let first_cross = vecmin(time*crossed + (1 - crossed)*far_time)
        let back = (time gt first_cross)*(toward gt 0)
        let second_cross = vecmin(time*back + (1 - back)*far_time)
        let lobe = (time ge first_cross)*(time lt second_cross)
        let far = vecmax(-toward*lobe)
        let far = (far gt 0)*far
        let overshoot_pct = 100*far/peak
      end
      echo "cm_supply_overshoot_pct = $&overshoot_pct"
      echo "cm_supply_settle_us = $&settle_us"
      echo "cm_supply_peak_mv = $&peak_mv"
      echo "cm_supply_shift_mv = $&shift_mv"
      echo "cm_supply_step_mv = $&applied_mv"
      set overshoot_supply = $&overshoot_pct
      set settle_supply = $&settle_us
    end
  end
end

* ------------------------------------------------------------------------------
* Worse step
* ------------------------------------------------------------------------------

if $failed eq 1
  echo "error: cm_overshoot_pct and cm_settle_us not given, see the errors above"
else
  let input = $overshoot_input
  let supply = $overshoot_supply
  let cm_overshoot_pct = (input gt supply)*input + (input le supply)*supply
  let input = $settle_input
  let supply = $settle_supply
  let cm_settle_us = (input gt supply)*input + (input le supply)*supply
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
  echo "cm_settle_us = $&cm_settle_us"
end
.endc
.end
