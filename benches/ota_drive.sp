ota_drive  master transconductance at its drive against slave small-signal gm
* ------------------------------------------------------------------------------
* ota_drive.sp  master Gm at its drive against slave gm
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/ota_master.spice
.include spice/rtrim.spice
.include spice/bias.spice
.include benches/fixture.spice
.param vdd = 1.8

vsupply vdd 0 dc {vdd}

* ------------------------------------------------------------------------------
* Bias, with vctl from the bench
* ------------------------------------------------------------------------------

vctlset vctl    vss     dc 0.7
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss bias

* ------------------------------------------------------------------------------
* Master with free outputs, for the operating point
* ------------------------------------------------------------------------------

* This master has references of its own, so that the rtrim currents of the
* held master below do not shift its divider.
vrefpb  refpbsrc 0      dc {vcm_level + vref/2}
rrefpb  refpbsrc refpb  50
vrefnb  refnbsrc 0      dc {vcm_level - vref/2}
rrefnb  refnbsrc refnb  50
xbalance refpb refnb bp bn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master

* ------------------------------------------------------------------------------
* Master with held outputs, for its output current
* ------------------------------------------------------------------------------

* The holding sources also carry the rtrim currents. These are read again
* with vctl at 0, where the transconductor is off, and subtracted.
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
save v(bp) v(bn) i(vslavep) i(vslaven) i(vholdp) i(vholdn) v(inp) v(inn)
+ v(xmaster.dp) v(xmaster.dn) v(refp) v(refn)

* ------------------------------------------------------------------------------
* Operating vctl
* ------------------------------------------------------------------------------

* The loop holds bp = bn at the reset code, so vctl is found by bisection on
* bp - bn, which rises with vctl. The bracket is checked first.
set low = 0.4
set high = 1.1
set bracketed = 1
alter vctlset dc = $low
op
if v(bp) - v(bn) ge 0
  set bracketed = 0
end
alter vctlset dc = $high
op
if v(bp) - v(bn) le 0
  set bracketed = 0
end

repeat 20
  let middle = ($low + $high)/2
  set level = $&middle
  alter vctlset dc = $level
  op
  if v(bp) - v(bn) gt 0
    set high = $level
  else
    set low = $level
  end
end

let middle = ($low + $high)/2
set vctl_op = $&middle
alter vctlset dc = $vctl_op

* ------------------------------------------------------------------------------
* Slave gm and master current
* ------------------------------------------------------------------------------

ac lin 1 1k 1k
let gm = real(i(vslavep) - i(vslaven))/real(v(inp) - v(inn))
set gm_small = $&gm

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
  echo "error: the master does not balance for vctl from 0.4 V to 1.1 V"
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
