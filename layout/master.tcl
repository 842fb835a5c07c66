# ------------------------------------------------------------------------------
# master.tcl  tuning master drawn from the kit's generators
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/master.tcl, run from the project's root; writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out

source $root/layout/drawing.tcl
source $root/layout/ota_master.tcl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

set ota_cell [draw_ota_master]

load master -force
snap internal

# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

# The transconductor sits at the right edge, as the slaves' do, so that the
# master placed against the core's left edge ends the core's row.
set height [dict get $ota_cell height]
place ota_master xota5 0 0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port numbers follow the schematic's port order.
set ports {refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss}
set stubs [dict create]
foreach {pin net} {outp mp outn mn vcm vcm vctl vctl vbp vbp vbpc vbpc vbnc vbnc vbcm vbcm vbns vbns vdd vdd vss vss} {
    dict set stubs $net [dict get $ota_cell pins $pin]
}
dict for {net x} $stubs {
    set half [expr {$net in {vdd vss} ? 1.0 : 0.25}]
    rect metal3 [expr {$x - $half}] [expr {$height - 0.5}] [expr {$x + $half}] $height
    pin_label $net metal3 [expr {$x - $half}] [expr {$height - 0.5}] [expr {$x + $half}] $height \
        [expr {[lsearch $ports $net] + 1}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
set size [box size]
puts [format "master size: %.1f um x %.1f um" [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
cd $out
writeall force
gds write master.gds
quit -noprompt
