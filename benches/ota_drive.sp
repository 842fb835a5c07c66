ota_drive  master transconductance at its drive against slave small-signal gm
* ------------------------------------------------------------------------------
* ota_drive.sp  master Gm at its drive against slave gm
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/rtrim.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

vsupply vdd 0 dc {vdd}

* ------------------------------------------------------------------------------
* Bias with vctl from the bench
* ------------------------------------------------------------------------------

vctlset vctl    vss     dc 0.8
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea vdd vss bias

* ------------------------------------------------------------------------------
* Master with its divider and trimmed resistors
* ------------------------------------------------------------------------------

* Outputs are held at the common mode, where the loop leaves them. The holding
* sources also carry the rtrim currents, which are read again with vctl at 0
* and subtracted.
xmaster refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master
vholdp  mp      vcmsrc  dc 0
vholdn  mn      vcmsrc  dc 0

* ------------------------------------------------------------------------------
* Slave at small signal
* ------------------------------------------------------------------------------

xslave  inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns cmss cmss vdd vss ota
vslavep outp    vcmsrc  dc 0
vslaven outn    vcmsrc  dc 0

.control
option num_threads=1
save i(vslavep) i(vslaven) i(vholdp) i(vholdn) v(inp) v(inn)
+ v(xmaster.dp) v(xmaster.dn) v(refp) v(refn)

* ------------------------------------------------------------------------------
* vctl for the target gm, by bisection
* ------------------------------------------------------------------------------

* The bracket is checked first, so a search that cannot reach the target
* prints no figures.
* half-circuit gm that the loop holds in the slaves
set target = 267e-6
set low = 0.55
set high = 1.1
set bracketed = 1
alter vctlset dc = $low
ac lin 1 1k 1k
let gm = real(i(vslavep) - i(vslaven))/real(v(inp) - v(inn))
if gm ge $target
  set bracketed = 0
end
alter vctlset dc = $high
ac lin 1 1k 1k
let gm = real(i(vslavep) - i(vslaven))/real(v(inp) - v(inn))
if gm le $target
  set bracketed = 0
end

repeat 18
  let middle = ($low + $high)/2
  set level = $&middle
  alter vctlset dc = $level
  ac lin 1 1k 1k
  let gm = real(i(vslavep) - i(vslaven))/real(v(inp) - v(inn))
  if gm gt $target
    set high = $level
  else
    set low = $level
  end
end

let middle = ($low + $high)/2
set vctl_op = $&middle
alter vctlset dc = $vctl_op
ac lin 1 1k 1k
let gm = real(i(vslavep) - i(vslaven))/real(v(inp) - v(inn))
set gm_small = $&gm

* ------------------------------------------------------------------------------
* Master at its drive
* ------------------------------------------------------------------------------

op
let drive = v(xmaster.dp) - v(xmaster.dn)
let reference = v(refp) - v(refn)
let held = i(vholdp) - i(vholdn)
set drive = $&drive
set reference = $&reference
set held = $&held

alter vctlset dc = 0
op
let resistors = i(vholdp) - i(vholdn)
let gm_drive = ($held - resistors)/$drive

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $bracketed eq 0
  echo "error: slave gm does not cross the target for vctl from 0.55 V to 1.1 V"
else
  let gm_small_us = $gm_small*1e6
  let gm_drive_us = gm_drive*1e6
  let drive_error_pct = 100*(gm_drive/$gm_small - 1)
  let drive_mv = $drive*1e3
  let divider_k = $drive/$reference
  echo "vctl_op = $vctl_op"
  echo "drive_mv = $&drive_mv"
  echo "divider_k = $&divider_k"
  echo "gm_small_us = $&gm_small_us"
  echo "gm_drive_us = $&gm_drive_us"
  echo "drive_error_pct = $&drive_error_pct"
end
.endc
.end
