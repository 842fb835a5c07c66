# ------------------------------------------------------------------------------
# core.tcl  Gm-C biquad core drawn from the kit's generators
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/core.tcl, run from the project's root; writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out

source $root/layout/drawing.tcl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

source $root/layout/ota.tcl
source $root/layout/sense.tcl
source $root/layout/capacitors.tcl
source $root/layout/banks.tcl

set ota_cell   [draw_ota]
set sense_cell [draw_sense]
set caps_cell  [draw_capacitors]

load core -force
snap internal

# ------------------------------------------------------------------------------
# Transconductors and their sense networks
# ------------------------------------------------------------------------------

# Each transconductor's pins and the core nets they reach. The cms net of
# each is its own and runs only between the cell and its sense network.
set gap 4.0
set connections {
    xota1 {inp inp   inn inn   outp n1p  outn n1n  cms cms1}
    xota2 {inp n1n   inn n1p   outp n1p  outn n1n  cms cms2}
    xota4 {inp outn  inn outp  outp n1p  outn n1n  cms cms4}
    xota3 {inp n1p   inn n1n   outp outp outn outn cms cms3}
}

set ota_width    [dict get $ota_cell width]
set sense_width  [dict get $sense_cell width]
set row_height   [expr {max([dict get $ota_cell height], [dict get $sense_cell height])}]

set x 0.0
set stubs {}
foreach {instance nets} $connections {
    place ota $instance $x 0
    dict for {pin pin_x} [dict get $ota_cell pins] {
        set net [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : $pin}]
        lappend stubs [list $net [expr {$x + $pin_x}] [dict get $ota_cell height]]
    }
    set x [expr {$x + $ota_width + $gap}]

    place ota_sense [string map {xota xsense} $instance] $x 0
    dict for {pin pin_x} [dict get $sense_cell pins] {
        set net [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : $pin}]
        lappend stubs [list $net [expr {$x + $pin_x}] [dict get $sense_cell height]]
    }
    set x [expr {$x + $sense_width + $gap}]
}
set row_width [expr {$x - $gap}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# One metal4 track a net, bottom up. The four cms nets share the lowest track
# in separate pieces, and bw5 and its buffered copy bw5d share the top one.
set track_pitch 1.6
set track_width 0.6
set power_width 3.0
set tracks {cms vcm vctl vbp vbpc vbnc vbcm vbns inp inn n1p n1n outp outn vdd vss bw5}

proc track_of {net} {
    if {[string match cms* $net]} {
        return cms
    }
    if {[string match bw5* $net]} {
        return bw5
    }
    return $net
}

set y [expr {$row_height + 3.0}]
set track_y {}
foreach net $tracks {
    set width [expr {$net in {vdd vss} ? $power_width : $track_width}]
    set centre [expr {$y + $width / 2.0}]
    dict set track_y $net [list $centre $width]
    set y [expr {$y + $width + $track_pitch - $track_width}]
}
set channel_top [expr {$y + 3.0}]

# Capacitor array above the channel, as near the row's centre as its stubs
# allow: a stub coming down from the array must not meet one coming up from
# the row on the same metal3.
proc stub_half {net} {
    return [expr {$net in {vdd vss} ? 1.0 : 0.25}]
}

# height a stub covers between its cell's edge and its track
proc stub_span {net edge} {
    global track_y
    lassign [dict get $track_y [track_of $net]] centre width
    return [list [expr {min($edge, $centre - $width / 2.0)}] [expr {max($edge, $centre + $width / 2.0)}]]
}

# True where a stub of the given half width at x keeps clear of every stub.
# Given the new stub's span, a stub that ends 0.5 um short of it in height is
# no obstacle.
proc clear_of {stubs x half {span {}}} {
    foreach stub $stubs {
        lassign $stub net stub_x edge
        if {$span ne {}} {
            lassign $span low high
            lassign [stub_span $net $edge] stub_low stub_high
            if {$stub_low > $high + 0.5 || $stub_high < $low - 0.5} {
                continue
            }
        }
        if {abs($x - $stub_x) < $half + [stub_half $net] + 0.5} {
            return 0
        }
    }
    return 1
}

proc stubs_clear {stubs caps_cell caps_x} {
    dict for {pin pin_x} [dict get $caps_cell pins] {
        if {![clear_of $stubs [expr {$caps_x + $pin_x}] [stub_half $pin]]} {
            return 0
        }
    }
    return 1
}

set centred [expr {max(0.0, ($row_width - [dict get $caps_cell width]) / 2.0)}]
set caps_x {}
for {set step 0} {$step < 200} {incr step} {
    set trial [expr {$centred + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.25}]
    if {$trial >= 0 && [stubs_clear $stubs $caps_cell $trial]} {
        set caps_x $trial
        break
    }
}
if {$caps_x eq {}} {
    error "no place for the capacitor array's stubs"
}
place core_capacitors xcaps $caps_x $channel_top
dict for {pin pin_x} [dict get $caps_cell pins] {
    lappend stubs [list $pin [expr {$caps_x + $pin_x}] $channel_top]
}

# ------------------------------------------------------------------------------
# Banks
# ------------------------------------------------------------------------------

# The C1 bank fills the space left of the array and the C2 bank the space
# right of it, each with its own devices below.
set banks_gap 1.5
set caps_right [expr {$caps_x + [dict get $caps_cell width]}]
set bank_cells [draw_banks $stubs $channel_top \
    [expr {$caps_x - $banks_gap}] [expr {$caps_right + $banks_gap}]]
load core
foreach {cell instance} {bank_c1 xbank1 bank_c2 xbank2} {
    place $cell $instance 0 0
    foreach {pin pin_x} [dict get $bank_cells $cell pins] {
        lappend stubs [list $pin $pin_x $channel_top]
    }
}

# stubs on metal3 to their tracks, each ending on a via3
set extent {}
foreach stub $stubs {
    lassign $stub net stub_x edge
    set track [track_of $net]
    lassign [dict get $track_y $track] centre width
    set half [stub_half $track]
    rect metal3 [expr {$stub_x - $half}] [expr {min($edge, $centre - $width / 2.0)}] \
                [expr {$stub_x + $half}] [expr {max($edge, $centre + $width / 2.0)}]
    set vias [expr {$track in {vdd vss} ? 3 : 1}]
    for {set index 0} {$index < $vias} {incr index} {
        via3_at [expr {$stub_x + ($index - ($vias - 1) / 2.0) * 0.7}] $centre
    }
    dict lappend extent $net $stub_x
}

# Tracks from their first stub to their last, and core ports to the left edge.
# Port numbers follow the schematic's port order, so that the extracted core
# can stand in for the schematic one by position.
set ports {inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5}
set pieces {}
dict for {net places} $extent {
    set track [track_of $net]
    lassign [dict get $track_y $track] centre width
    set left  [expr {[tcl::mathfunc::min {*}$places] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$places] + 1.0}]
    if {$net in $ports} {
        set left -2.0
    }
    if {[dict exists $pieces $track]} {
        foreach piece [dict get $pieces $track] {
            lassign $piece other other_left other_right
            if {$left < $other_right + 0.3 && $right > $other_left - 0.3} {
                error "track pieces of $net and $other overlap"
            }
        }
    }
    dict lappend pieces $track [list $net $left $right]
    rect metal4 $left [expr {$centre - $width / 2.0}] $right [expr {$centre + $width / 2.0}]
    if {$net in $ports} {
        pin_label $net metal4 $left [expr {$centre - $width / 2.0}] [expr {$left + 1.0}] \
            [expr {$centre + $width / 2.0}] [expr {[lsearch $ports $net] + 1}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
set size [box size]
puts [format "core size: %.1f um x %.1f um" [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
cd $out
writeall force
gds write core.gds
quit -noprompt
