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
source $root/layout/master_resistors.tcl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

set ota_cell       [draw_ota_master]
set resistors_cell [draw_master_resistors]

load master -force
snap internal

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The transconductor sits at the right edge, as the slaves' do, so that the
# master placed against the core's left edge ends the core's row. The
# resistors' cell is taller than the space under the top-source rows, so it
# stands beside them.
set gap       2.0
set height    [dict get $ota_cell height]
set resistors_top [dict get $resistors_cell height]
set ota_x     [expr {[dict get $resistors_cell width] + $gap}]
place master_resistors xresistors 0 0
place ota_master xota5 $ota_x 0

# ------------------------------------------------------------------------------
# Links on metal4
# ------------------------------------------------------------------------------

# Each of these resistor stubs runs up on metal3 to its own metal4 line above
# the resistors' cell, and the line ends on a via3 on the transconductor's
# trunk, which reaches the top edge. The divider's taps are labelled, so that
# benches can probe them in the extracted master.
set links {
    dp  inp   0.6
    dn  inn   0.6
    mp  outp  0.6
    mn  outn  0.6
    vdd vdd   1.0
    vss vss   1.0
}
set line_y [expr {$resistors_top + 2.0}]
foreach {net pin width} $links {
    set stub_x  [dict get $resistors_cell pins $net]
    set trunk_x [expr {$ota_x + [dict get $ota_cell pins $pin]}]
    set half    [expr {$width / 2.0}]
    rect metal3 [expr {$stub_x - 0.25}] [expr {$resistors_top - 0.5}] [expr {$stub_x + 0.25}] [expr {$line_y + 0.25}]
    via3_at $stub_x $line_y
    rect metal4 [expr {$stub_x - 0.3}] [expr {$line_y - $half}] [expr {$trunk_x + 0.3}] [expr {$line_y + $half}]
    via3_at $trunk_x $line_y
    if {$net in {dp dn}} {
        box [um [expr {$stub_x - 0.25}]] [um $resistors_top] [um [expr {$stub_x + 0.25}]] [um [expr {$resistors_top + 0.5}]]
        label $net FreeSans 0.1um 0 0 0 c metal3
    }
    set line_y [expr {$line_y + 2.0}]
}
if {$line_y - 2.0 + 0.5 > $height - 0.5} {
    error "master: the metal4 links reach the top edge"
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port numbers follow the schematic's port order. The references and the trim
# lines run up from the resistors' cell; the rest are the transconductor's.
set ports {refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss}
set stubs [dict create]
foreach net {refp refn t0 t1 t2 t3 t4} {
    set x [dict get $resistors_cell pins $net]
    rect metal3 [expr {$x - 0.25}] [expr {$resistors_top - 0.5}] [expr {$x + 0.25}] $height
    dict set stubs $net $x
}
foreach {pin net} {outp mp outn mn vcm vcm vctl vctl vbp vbp vbpc vbpc vbnc vbnc vbcm vbcm vbns vbns vdd vdd vss vss} {
    dict set stubs $net [expr {$ota_x + [dict get $ota_cell pins $pin]}]
}
foreach net $ports {
    set x [dict get $stubs $net]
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
