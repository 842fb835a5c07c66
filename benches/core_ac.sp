core_ac  the biquad core alone at a set control voltage
* ------------------------------------------------------------------------------
* core_ac.sp  the biquad core alone at a set control voltage
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/ota.spice
.include spice/bias.spice
.include spice/core.spice
.include spice/core_capacitors.spice
.include spice/core_banks.spice
.param vdd = 1.8

* vctl is held where the tuning loop puts it at tt and the reset code, so the
* cutoff follows the corner while Q, set by the ratios, should not
.param vctl_level = 0.69

vsupply vdd     0       dc {vdd}
vground vss     0       dc 0
vcmref  vcmsrc  0       dc 1.0
rvcm    vcmsrc  vcm     50
vctlsrc vctlin  0       dc {vctl_level}
rvctl   vctlin  vctl    1k
ibias   vdd     ibias   dc 10u

* 10 MHz mode
vbw5    bw5     0       dc 0

xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea vss pdb vdd vss bias
xcore   inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5 core

* signal, 1 kohm differential around vcm
vsigp   sigp    vcmsrc  dc 0 ac 0.5
vsign   sign    vcmsrc  dc 0 ac 0.5 180
rsigp   sigp    inp     500
rsign   sign    inn     500

* ADC sampling capacitance
cadcp   outp    vss     1p
cadcn   outn    vss     1p

.nodeset v(outp)=1.0 v(outn)=1.0 v(xcore.n1p)=1.0 v(xcore.n1n)=1.0

.control
option num_threads=1
save v(outp) v(outn) v(sigp) v(sign)
op
let cm_error_mv = ((v(outp) + v(outn))/2 - 1.0)*1e3
echo "cm_error_mv = $&cm_error_mv"

ac dec 100 100k 200Meg
let h = (v(outp) - v(outn))/(v(sigp) - v(sign))
let mag = abs(h)
let passband = mag[0]
let rel_db = db(mag/passband)
let phase_deg = 180/pi*cph(h)
meas ac f3db when rel_db = -3.0103 fall = 1
meas ac f90 when phase_deg = -90 cross = 1
meas ac mag90 find mag at = f90
meas ac mag50 find mag at = 50e6
let q = mag90/passband
let f3db_mhz = f3db/1e6
let rejection_db = db(passband/mag50)
let gain_db = db(passband)
echo "f3db_mhz = $&f3db_mhz"
echo "q = $&q"
echo "rejection_db = $&rejection_db"
echo "gain_db = $&gain_db"
.endc
.end
