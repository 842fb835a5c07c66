# ------------------------------------------------------------------------------
# core.tcl  Gm-C biquad core drawn from the kit's generators
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/core.tcl, run from the project's root; writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via3_at {x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    sky130::via3_draw
}

proc pin_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc place {cell instance x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $instance
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

source $root/layout/ota.tcl
source $root/layout/sense.tcl
source $root/layout/capacitors.tcl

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
# in separate pieces.
set track_pitch 1.6
set track_width 0.6
set power_width 3.0
set tracks {cms vcm vctl vbp vbpc vbnc vbcm vbns inp inn n1p n1n outp outn vdd vss}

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

# true where a stub of the given half width at x keeps clear of every stub
proc clear_of {stubs x half} {
    foreach stub $stubs {
        lassign $stub net stub_x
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
# Gate-oxide share of C2
# ------------------------------------------------------------------------------

# One nfet_01v8 of three 10/12.5 fingers a side, gate on the output, source,
# drain and guard ring on vss, left of the array. Internal units as the
# generator draws them: finger pitch l + 58, ring bar 114 outside the end
# columns, gate pads from w/2 + 32 to w/2 + 78.
proc free_x {stubs from half} {
    for {set x $from} {$x < $from + 200.0} {set x [expr {$x + 0.25}]} {
        if {[clear_of $stubs $x $half]} {
            return $x
        }
    }
    error "no free place for a stub near $from um"
}

set finger_w 2000
set finger_l 2500
set fingers  3
set pitch    [expr {$finger_l + 58}]
set mos_y    [expr {$channel_top + 2.0}]
foreach {instance net mos_x} {xmosp outp 4.0 xmosn outn 9.0} {
    box [um $mos_x] [um $mos_y] [um $mos_x] [um $mos_y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance w 10 l 12.5 nf $fingers guard 1
    select cell $instance
    lassign [box values] left bottom right top
    select clear
    set cx [expr {($left + $right) / 2}]
    set cy [expr {($bottom + $top) / 2}]
    set first [expr {$cx - $fingers * $pitch / 2}]
    set last  [expr {$cx + $fingers * $pitch / 2}]

    # source and drain columns joined on metal1, and to the ring on li
    ota_paint metal1 [expr {$first - 23}] [expr {$cy - 100}] [expr {$last + 23}] [expr {$cy + 100}]
    ota_paint li [expr {$first - 114}] [expr {$cy - 100}] $first [expr {$cy + 100}]
    ota_paint li $last [expr {$cy - 100}] [expr {$last + 114}] [expr {$cy + 100}]

    # gates joined over the bottom pads
    set gate_y [expr {$cy - $finger_w / 2 - 55}]
    ota_paint metal1 [expr {$first + 58 / 2 + 4}] [expr {$gate_y - 23}] \
                     [expr {$last - 58 / 2 - 4}] [expr {$gate_y + 23}]

    # stubs down to the channel
    # the gate via sits over a finger, clear of the source and drain columns
    set gate_x {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set centre [expr {($first + ($finger + 0.5) * $pitch) / 200.0}]
        if {[clear_of $stubs $centre 0.25]} {
            set gate_x $centre
            break
        }
    }
    if {$gate_x eq {}} {
        error "no finger of $instance is free for its gate stub"
    }
    lappend stubs [list $net $gate_x [expr {$gate_y / 200.0}]]
    set vss_x [free_x $stubs [expr {$gate_x + 2.0}] 1.0]
    lappend stubs [list vss $vss_x [expr {$cy / 200.0}]]
    ota_via1 [um $gate_x] $gate_y
    ota_via2 [um $gate_x] $gate_y
    foreach offset {-0.5 0.5} {
        ota_via1 [um [expr {$vss_x + $offset}]] $cy
        ota_via2 [um [expr {$vss_x + $offset}]] $cy
    }
    set mos_y [expr {$top / 200.0 + 3.0}]
}

# stubs on metal3 to their tracks, each ending on a via3
set extent {}
foreach stub $stubs {
    lassign $stub net stub_x edge
    set track [expr {[string match cms* $net] ? "cms" : $net}]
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

# tracks from their first stub to their last; core ports run to the left edge
set ports {inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss}
dict for {net places} $extent {
    set track [expr {[string match cms* $net] ? "cms" : $net}]
    lassign [dict get $track_y $track] centre width
    set left  [expr {[tcl::mathfunc::min {*}$places] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$places] + 1.0}]
    if {$net in $ports} {
        set left -2.0
    }
    rect metal4 $left [expr {$centre - $width / 2.0}] $right [expr {$centre + $width / 2.0}]
    if {$net in $ports} {
        pin_label $net metal4 $left [expr {$centre - $width / 2.0}] [expr {$left + 1.0}] \
            [expr {$centre + $width / 2.0}]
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
