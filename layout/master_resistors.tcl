# ------------------------------------------------------------------------------
# master_resistors.tcl  master divider and the two trimmed resistors
# ------------------------------------------------------------------------------

# Coordinates are internal units (0.005 um) throughout.

# ------------------------------------------------------------------------------
# Divider lengths (um)
# ------------------------------------------------------------------------------

set resistors_divider_pd_width     1.0
set resistors_divider_pd_length    50.0
set resistors_divider_po_width     1.41
set resistors_divider_po_length    17.4
set resistors_divider_mid_length   40.0

# The p-diffusion is drawn as two segments in series to stay within the
# cell's height; its heads add little resistance. The res_high_po pieces stay
# whole, because their heads would move k.
set resistors_divider_pd_segments  2
set resistors_divider_po_segments  1
set resistors_divider_mid_segments 1

# ------------------------------------------------------------------------------
# Trimmed resistor sizes (um)
# ------------------------------------------------------------------------------

set resistors_trim_width           0.35
set resistors_trim_length          24.0
set resistors_trim_fixed_length    34.6

set resistors_root [file normalize [file dirname [info script]]/..]
source $resistors_root/layout/ota.tcl

# ------------------------------------------------------------------------------
# Generated cells and their geometry
# ------------------------------------------------------------------------------

# Layout of a cell read back from its saved .mag, as lists of rectangles by
# layer. Magic has no command that lists a cell's paint.
proc resistors_rects {cell} {
    global resistors_scratch
    set here [pwd]
    cd $resistors_scratch
    load $cell
    save $cell
    cd $here
    set rects [dict create]
    set layer ""
    set file [open $resistors_scratch/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "checkpaint"} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $file
    return $rects
}

# One generated device cell, renamed into the block's own names so that the
# top cell can read every block's GDS into one session.
proc resistors_make {name device args} {
    set made [magic::gencell_makecell sky130::$device {*}$args]
    set cell master_resistors_$name
    cellname rename $made $cell
    return [list $cell [resistors_rects $cell]]
}

proc resistors_bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer list} $rects {
        foreach r $list {
            set x0 [expr {min($x0, [lindex $r 0])}]
            set y0 [expr {min($y0, [lindex $r 1])}]
            set x1 [expr {max($x1, [lindex $r 2])}]
            set y1 [expr {max($y1, [lindex $r 3])}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc resistors_layer_rects {rects pattern} {
    set found {}
    dict for {layer list} $rects {
        if {[string match $pattern $layer]} {lappend found {*}$list}
    }
    return $found
}

# guard ring centre lines: left x, bottom y, right x, top y
proc resistors_ring {rects} {
    set contacts [resistors_layer_rects $rects *subdiffcont]
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $contacts {
        set x0 [expr {min($x0, [lindex $r 0])}]
        set y0 [expr {min($y0, [lindex $r 1])}]
        set x1 [expr {max($x1, [lindex $r 2])}]
        set y1 [expr {max($y1, [lindex $r 3])}]
    }
    return [list [expr {$x0 + 17}] [expr {$y0 + 17}] [expr {$x1 - 17}] [expr {$y1 - 17}]]
}

proc resistors_centres {list} {
    set out {}
    foreach r [lsort -real -index 0 $list] {
        lappend out [list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3] [lindex $r 0] [lindex $r 2]]
    }
    return $out
}

proc resistors_place {cell instance x y} {
    global resistors_dry
    if {$resistors_dry} return
    box $x $y $x $y
    getcell $cell child 0 0
    identify $instance
}

# Painting is skipped in the first pass, which only collects pins and extents.
proc resistors_paint {layer x0 y0 x1 y1} {
    global resistors_dry
    if {!$resistors_dry} {ota_paint $layer $x0 $y0 $x1 $y1}
}

proc resistors_via1 {x y} {
    global resistors_dry
    if {!$resistors_dry} {ota_via1 $x $y}
}

proc resistors_via2 {x y} {
    global resistors_dry
    if {!$resistors_dry} {ota_via2 $x $y}
}

# extent of what a group has placed
proc resistors_extend {x0 y0 x1 y1} {
    global resistors_extent
    lassign $resistors_extent ex0 ey0 ex1 ey1
    set resistors_extent [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
}

proc resistors_mcon {x y} {
    resistors_paint mcon   [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    resistors_paint metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# Places a generated transistor with its well's lower-left corner at (x, y)
# and draws its local wiring. Columns and gates name a net each; "ring" ties
# to the guard ring on local interconnect, and a device of columns "plate"
# is a dummy shorted on one metal1 plate to its ring. Returns the pins:
# {low|high net x y}, each a metal1 end that a channel takes up or down.
#
# At l = 0.15 the generator alternates the gate contacts top and bottom, so
# such a device takes one gate net, joined round its left side, and its
# columns jump the bottom contacts on metal2.
proc resistors_mos {made instance x y columns gates ring} {
    lassign $made cell rects
    lassign [resistors_bounds $rects] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {$y - $by0}]
    resistors_place $cell $instance $ox $oy
    resistors_extend $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]

    set diffc [resistors_centres [resistors_layer_rects $rects *diffc]]
    set pads  [resistors_centres [resistors_layer_rects $rects polycont]]
    lassign [resistors_ring $rects] rl rb rr rt
    set ring_left   [expr {$ox + $rl}]
    set ring_right  [expr {$ox + $rr}]
    set ring_bottom [expr {$oy + $rb}]
    set ring_top    [expr {$oy + $rt}]
    set bottom_pads 0
    foreach pad $pads {
        if {[lindex $pad 1] < 0} {incr bottom_pads}
    }
    set pins {}

    # ring to its net, from the lower right corner
    resistors_mcon $ring_right $ring_bottom
    lappend pins [list low $ring $ring_right $ring_bottom]

    if {$columns eq "plate"} {
        set left  [expr {$ox + [lindex $diffc 0 0] - 23}]
        set right [expr {$ox + [lindex $diffc end 0] + 23}]
        set low  1e9
        set high -1e9
        foreach pad $pads {
            set low  [expr {min($low, $oy + [lindex $pad 1] - 6)}]
            set high [expr {max($high, $oy + [lindex $pad 2] + 6)}]
        }
        resistors_paint metal1 $left $low $right $high
        resistors_paint metal1 $left $oy [expr {$ring_right + 23}] [expr {$oy + 58}]
        resistors_mcon $ring_right [expr {$oy + 29}]
        return $pins
    }

    # columns
    set xs {}
    foreach column $columns d $diffc {
        lassign $d cx cy0 cy1
        set cx [expr {$ox + $cx}]
        lappend xs $cx
        set cy0 [expr {$oy + $cy0}]
        set cy1 [expr {$oy + $cy1}]
        if {$column eq "ring"} {
            if {$bottom_pads} {error "resistors_mos: $instance cannot tie a column to its ring"}
            resistors_paint locali [expr {$cx - 17}] [expr {$ring_bottom - 17}] [expr {$cx + 17}] [expr {$cy0 + 20}]
        } elseif {$bottom_pads} {
            set mid [expr {($cy0 + $cy1) / 2}]
            resistors_via1 $cx $mid
            resistors_paint metal2 [expr {$cx - 23}] $ring_bottom [expr {$cx + 23}] $mid
            resistors_via1 $cx $ring_bottom
            lappend pins [list low $column $cx $ring_bottom]
        } else {
            lappend pins [list low $column $cx [expr {$cy0 - 12}]]
        }
    }

    # gates, one bar a run of fingers on one net
    set runs {}
    set count [expr {[llength $columns] - 1}]
    for {set i 0} {$i < $count} {incr i} {
        set fx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2}]
        set best {}
        foreach pad $pads {
            set px [expr {$ox + [lindex $pad 0]}]
            if {$best eq {} || abs($px - $fx) < abs([lindex $best 0] - $fx)} {
                set best [list $px [expr {$oy + [lindex $pad 1]}] [expr {$oy + [lindex $pad 2]}] \
                    [expr {$ox + [lindex $pad 3]}] [expr {$ox + [lindex $pad 4]}]]
            }
        }
        set net [lindex $gates $i]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 1 [concat [lindex $runs end 1] [list $best]]
        } else {
            lappend runs [list $net [list $best]]
        }
    }
    if {$bottom_pads && [llength $runs] > 1} {
        error "resistors_mos: $instance alternates its gate contacts and cannot take two gate nets"
    }
    foreach run $runs {
        lassign $run net run_pads
        set top {}
        set bottom {}
        foreach pad $run_pads {
            if {[lindex $pad 1] > $oy} {lappend top $pad} else {lappend bottom $pad}
        }
        if {$net eq "ring"} {
            foreach pad $top {
                lassign $pad px py0 py1
                resistors_paint locali [expr {$px - 17}] $py0 [expr {$px + 17}] [expr {$ring_top + 17}]
            }
            continue
        }
        set bars {}
        foreach side [list $top $bottom] {
            if {$side eq {}} continue
            set bx0 1e9; set bx1 -1e9
            foreach pad $side {
                lassign $pad px py0 py1 px0 px1
                set bx0 [expr {min($bx0, $px0 - 12)}]
                set bx1 [expr {max($bx1, $px1 + 12)}]
            }
            lappend bars [list $bx0 [expr {$py0 - 6}] $bx1 [expr {$py1 + 6}]]
        }
        if {[llength $bars] == 2} {
            # strap round the left, clear of the first column's via
            set sx1 [expr {[lindex $xs 0] - 32 - 30}]
            set sx0 [expr {$sx1 - 40}]
            lassign [lindex $bars 0] tx0 ty0 tx1 ty1
            lassign [lindex $bars 1] dx0 dy0 dx1 dy1
            lset bars 0 0 $sx0
            lset bars 1 0 $sx0
            resistors_paint metal1 $sx0 $dy0 $sx1 $ty1
        }
        foreach bar $bars {
            resistors_paint metal1 {*}$bar
        }
        lassign [lindex $bars 0] tx0 ty0 tx1 ty1
        set sx [expr {([lindex $top 0 3] + [lindex $top end 4]) / 2}]
        lappend pins [list high $net $sx $ty1]
    }
    return $pins
}

proc resistors_mos_width {made} {
    lassign [resistors_bounds [lindex $made 1]] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Places a generated resistor array with its guard ring's lower-left centre
# line at (x, y). Returns {segments ring}: each segment {x top bottom} gives
# the ends of its head metal1, and the ring its centre lines.
proc resistors_resistor {made instance x y} {
    lassign $made cell rects
    lassign [resistors_ring $rects] rl rb rr rt
    set ox [expr {$x - $rl}]
    set oy [expr {$y - $rb}]
    resistors_place $cell $instance $ox $oy
    lassign [resistors_bounds $rects] bx0 by0 bx1 by1
    resistors_extend [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
    set heads {}
    foreach r [resistors_layer_rects $rects xpolycontact] {
        lassign $r x0 y0 x1 y1
        dict lappend heads [expr {($x0 + $x1) / 2}] [list $y0 $y1]
    }
    foreach r [resistors_layer_rects $rects *pdiffc] {
        lassign $r x0 y0 x1 y1
        dict lappend heads [expr {($x0 + $x1) / 2}] [list $y0 $y1]
    }
    set segments {}
    foreach hx [lsort -integer [dict keys $heads]] {
        set ys [lsort -integer -index 0 [dict get $heads $hx]]
        set bottom [expr {$oy + [lindex $ys 0 0] + 6}]
        set top    [expr {$oy + [lindex $ys end 1] - 6}]
        lappend segments [list [expr {$ox + $hx}] $top $bottom]
    }
    return [list $segments [list [expr {$ox + $rl}] [expr {$oy + $rb}] [expr {$ox + $rr}] [expr {$oy + $rt}]]]
}

# Neighbouring arrays keep their rings 0.6 um apart, because contacts of
# two overlapping rings would not share one grid; a bar on local
# interconnect joins them.
proc resistors_ring_width {made} {
    lassign [resistors_ring [lindex $made 1]] rl rb rr rt
    return [expr {$rr - $rl + 120}]
}

proc resistors_ring_join {x y} {
    resistors_paint locali [expr {$x - 137}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# A dummy segment's heads tied to the guard ring beside it on local
# interconnect.
proc resistors_dummy {segment ring_x} {
    lassign $segment sx top bottom
    foreach y [list [expr {$top - 200}] [expr {$bottom + 200}]] {
        resistors_paint locali [expr {min($sx, $ring_x) - 17}] [expr {$y - 17}] [expr {max($sx, $ring_x) + 17}] [expr {$y + 17}]
    }
}

# Series chain over the segments in the order given, from one net to another,
# starting at the top or bottom end. Pins go to the channel above or below.
# Returns the end where the chain finishes.
proc resistors_chain {segments from to prefix {side top}} {
    upvar 1 pins pins
    set net $from
    set count [llength $segments]
    set index 0
    foreach segment $segments {
        lassign $segment sx top bottom
        incr index
        set next [expr {$index == $count ? $to : "${prefix}_$index"}]
        if {$side eq "top"} {
            lappend pins [list high $net $sx $top]
            lappend pins [list low $next $sx $bottom]
            set side bottom
        } else {
            lappend pins [list low $net $sx $bottom]
            lappend pins [list high $next $sx $top]
            set side top
        }
        set net $next
    }
    return $side
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Horizontal metal2 tracks, one a net, packed from the left edge: a net spans
# its pins and its trunk, and nets that do not overlap share a track. Pins
# reach their track on metal1, trunks on via2.
proc resistors_tracks {pins trunk} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin side net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            lassign $span lo hi
            dict set spans $net [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
        }
    }
    set order {}
    dict for {net span} $spans {lappend order [list $net {*}$span]}
    set order [lsort -integer -index 1 $order]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net lo hi
        set placed -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {$lo - 40 > [lindex $ends $i] + 40 + 40} {
                set placed $i
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $hi
        } else {
            lset ends $placed $hi
        }
        dict set tracks $net [list $placed $lo $hi]
    }
    return [list $tracks [llength $ends]]
}

proc resistors_channel_height {pins trunk} {
    return [expr {60 + [lindex [resistors_tracks $pins $trunk] 1] * 110 + 60}]
}

# Draws a channel whose first track lies next to base, above it for
# direction 1 and below for -1. Returns the far edge.
proc resistors_channel {pins trunk base direction} {
    upvar 1 taps taps
    lassign [resistors_tracks $pins $trunk] tracks count
    dict for {net track} $tracks {
        lassign $track index lo hi
        set ty [expr {$base + $direction * (60 + $index * 110 + 32)}]
        dict set tracks $net [list $index $lo $hi $ty]
        resistors_paint metal2 [expr {$lo - 40}] [expr {$ty - 32}] [expr {$hi + 40}] [expr {$ty + 32}]
        if {[dict exists $trunk $net]} {
            resistors_via2 [dict get $trunk $net] $ty
            dict lappend taps $net $ty
        }
    }
    foreach pin $pins {
        lassign $pin side net x y
        set ty [lindex [dict get $tracks $net] 3]
        resistors_paint metal1 [expr {$x - 23}] [expr {min($y, $ty)}] [expr {$x + 23}] [expr {max($y, $ty)}]
        resistors_via1 $x $ty
    }
    return [expr {$base + $direction * (60 + $count * 110 + 60)}]
}

proc resistors_side {pins side} {
    set out {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $side} {lappend out $pin}
    }
    return $out
}

# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------

# Bit of the j-th segment of a copy: the trailing zeros of j, so that every
# bit's segments spread evenly along the copy.
proc resistors_bit {j} {
    set bit 0
    while {$j % 2 == 0} {
        set j [expr {$j / 2}]
        incr bit
    }
    return $bit
}

# Columns of the pfet switches of one copy, sources on the ring: every tap
# column carries two fingers, except bit 0 and the last fixed one at the ends.
# Returns the columns and each finger's bit.
proc resistors_switch_columns {} {
    set columns {0}
    foreach {bit pairs} {1 1 2 2 3 4 4 8 f 15} {
        for {set i 0} {$i < $pairs} {incr i} {
            lappend columns ring $bit
        }
    }
    set bits {}
    for {set i 0} {$i < [llength $columns] - 1} {incr i} {
        set left [lindex $columns $i]
        lappend bits [expr {$left eq "ring" ? [lindex $columns [expr {$i + 1}]] : $left}]
    }
    return [list $columns $bits]
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Divider, then both trimmed resistors: the unit array with a fixed array at
# each end. Every array sits on one guard-ring base line at y.
proc resistors_resistor_group {cells x y} {
    global resistors_right
    set pins {}

    # outer legs at the sides, the middle leg between them
    set pd_width  [resistors_ring_width [dict get $cells rpd]]
    set po_width  [resistors_ring_width [dict get $cells rpo]]
    set mid_width [resistors_ring_width [dict get $cells rmid]]
    set placed [resistors_resistor [dict get $cells rpd] xrtop $x $y]
    set rtop [lindex $placed 0]
    lassign [lindex $placed 1] rl rb rr rt
    resistors_mcon $rr $rb
    lappend pins [list low vdd $rr $rb]
    set x [expr {$x + $pd_width + 600}]
    set placed [resistors_resistor [dict get $cells rpo] xrtopp $x $y]
    set rtopp [lindex $placed 0]
    lassign [lindex $placed 1] rl rb rr rt
    resistors_mcon $rl $rb
    lappend pins [list low vss $rl $rb]
    set x [expr {$x + $po_width}]
    resistors_ring_join $x $y
    set rmid [lindex [resistors_resistor [dict get $cells rmid] xrmid $x $y] 0]
    set x [expr {$x + $mid_width}]
    resistors_ring_join $x $y
    set rbotp [lindex [resistors_resistor [dict get $cells rpo] xrbotp $x $y] 0]
    set x [expr {$x + $po_width + 600}]
    set placed [resistors_resistor [dict get $cells rpd] xrbot $x $y]
    set rbot [lindex $placed 0]
    lassign [lindex $placed 1] rl rb rr rt
    resistors_mcon $rr $rb
    lappend pins [list low vdd $rr $rb]
    set x [expr {$x + $pd_width + 800}]

    set side [resistors_chain $rtop refp divider_top rtop]
    set side [resistors_chain $rtopp divider_top dp rtopp $side]
    set side [resistors_chain $rmid dp dn rmid $side]
    set side [resistors_chain $rbotp dn divider_bottom rbotp $side]
    resistors_chain $rbot divider_bottom refn rbot $side

    # trimmed resistors on one guard ring
    set fixed_width [resistors_ring_width [dict get $cells fixed]]
    set array_width [resistors_ring_width [dict get $cells array]]
    set placed [resistors_resistor [dict get $cells fixed] xrfixed1 $x $y]
    set fixed1 [lindex $placed 0]
    lassign [lindex $placed 1] ring_left rb
    resistors_mcon $ring_left $rb
    lappend pins [list low vss $ring_left $rb]
    set x [expr {$x + $fixed_width}]
    resistors_ring_join $x $y
    set array_left $x
    set array [lindex [resistors_resistor [dict get $cells array] xrarray $x $y] 0]
    set x [expr {$x + $array_width}]
    resistors_ring_join $x $y
    set placed [resistors_resistor [dict get $cells fixed] xrfixed2 $x $y]
    set fixed2 [lindex $placed 0]
    set ring_right [lindex $placed 1 2]
    set resistors_right [expr {$x + $fixed_width - 120}]

    # dummies at every end
    resistors_dummy [lindex $fixed1 0] $ring_left
    resistors_dummy [lindex $fixed2 2] $ring_right
    resistors_dummy [lindex $array 0] $array_left
    resistors_dummy [lindex $array end] [expr {$array_left + $array_width - 120}]

    # Unit segments of the two copies a b b a, and in each copy the bits in
    # ruler order, so that every bit spreads over the array.
    set chains [dict create]
    set counts {p 0 n 0}
    for {set k 0} {$k < 62} {incr k} {
        set copy [expr {$k % 4 == 0 || $k % 4 == 3 ? "p" : "n"}]
        dict incr counts $copy
        set bit [resistors_bit [dict get $counts $copy]]
        dict lappend chains $copy$bit [lindex $array [expr {$k + 1}]]
    }
    foreach copy {p n} b {mp mn} {
        for {set bit 0} {$bit < 5} {incr bit} {
            resistors_chain [dict get $chains $copy$bit] tap${bit}_$copy $b chain${bit}_$copy
        }
    }
    resistors_chain [list [lindex $fixed1 1]] tapf_p mp fixed1_p
    resistors_chain [list [lindex $fixed2 1]] tapf_p mp fixed2_p
    resistors_chain [list [lindex $fixed1 2]] tapf_n mn fixed1_n
    resistors_chain [list [lindex $fixed2 0]] tapf_n mn fixed2_n
    return $pins
}

# One row of inverter halves, nfets or pfets, each bit and copy an inverter
# and its buffer side by side.
proc resistors_inverter_row {cells kind x y ring} {
    set made [dict get $cells $kind]
    set width [resistors_mos_width $made]
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach copy {p n} {
            lappend pins {*}[resistors_mos $made x${kind}${bit}_$copy $x $y \
                [list pgate${bit}_$copy ring] [list t$bit] $ring]
            set x [expr {$x + $width}]
            lappend pins {*}[resistors_mos $made x${kind}b${bit}_$copy $x $y \
                [list ngate${bit}_$copy ring] [list pgate${bit}_$copy] $ring]
            set x [expr {$x + $width}]
        }
    }
    return $pins
}

# Switches of both copies in one row with a dummy at each end: the nfets of
# a copy bit by bit, then its pfets as one device in the copy's own well.
proc resistors_switch_row {cells x y} {
    set nf {0 1 1 2 2 4 3 8 4 16 f 29}
    lassign [resistors_switch_columns] pcolumns pbits
    set row {}
    lappend row [list xswd_l swnd 0 plate {} vss]
    foreach bit {f 4 3 2 1 0} {
        lappend row [list xswn${bit}_p swn$bit 0 $bit {} vss]
    }
    lappend row [list xswp_p swp 200 $pcolumns $pbits refn]
    lappend row [list xswp_n swp 300 [lreverse $pcolumns] [lreverse $pbits] refp]
    foreach bit {0 1 2 3 4 f} {
        lappend row [list xswn${bit}_n swn$bit [expr {$bit eq "0" ? 200 : 0}] $bit {} vss]
    }
    lappend row [list xswd_r swnd 0 plate {} vss]

    set pins {}
    foreach device $row {
        lassign $device name kind gap columns bits ring
        set copy [string index $name end]
        set a [expr {$copy eq "p" ? "refn" : "refp"}]
        set x [expr {$x + $gap}]
        set made [dict get $cells $kind]
        if {$columns eq "plate"} {
            lappend pins {*}[resistors_mos $made $name $x $y plate {} $ring]
        } elseif {$bits eq {}} {
            # nfet of one bit: sources and taps alternate, gate from its buffer
            set count [dict get $nf $columns]
            set nets {}
            for {set i 0} {$i <= $count} {incr i} {
                lappend nets [expr {$i % 2 ? "tap${columns}_$copy" : $a}]
            }
            set gate [expr {$columns eq "f" ? "vdd" : "ngate${columns}_$copy"}]
            lappend pins {*}[resistors_mos $made $name $x $y $nets [lrepeat $count $gate] $ring]
        } else {
            set nets {}
            foreach column $columns {
                lappend nets [expr {$column eq "ring" ? "ring" : "tap${column}_$copy"}]
            }
            set gates {}
            foreach bit $bits {
                lappend gates [expr {$bit eq "f" ? "vss" : "pgate${bit}_$copy"}]
            }
            lappend pins {*}[resistors_mos $made $name $x $y $nets $gates $a]
        }
        set x [expr {$x + [resistors_mos_width $made]}]
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc resistors_group {script} {
    global resistors_extent
    set resistors_extent {1e9 1e9 -1e9 -1e9}
    set pins [uplevel 1 $script]
    return [list $pins $resistors_extent]
}

proc draw_master_resistors {} {
    global resistors_root resistors_scratch resistors_dry resistors_right
    global resistors_divider_pd_width resistors_divider_pd_length resistors_divider_po_width
    global resistors_divider_po_length resistors_divider_mid_length
    global resistors_divider_pd_segments resistors_divider_po_segments resistors_divider_mid_segments
    global resistors_trim_width resistors_trim_length resistors_trim_fixed_length

    set resistors_scratch $resistors_root/build/layout/master_resistors.cells
    file mkdir $resistors_scratch

    # --------------------------------------------------------------------------
    # Device cells
    # --------------------------------------------------------------------------

    set mos {guard 1 topc 1 botc 0 viagb 0 viagt 0 viagl 0 viagr 0}
    foreach {bit nf} {0 1 1 2 2 4 3 8 4 16 f 29} {
        dict set cells swn$bit [resistors_make xswn$bit sky130_fd_pr__nfet_01v8 w 2.4 l 0.15 nf $nf {*}$mos]
    }
    dict set cells swnd [resistors_make xswnd sky130_fd_pr__nfet_01v8 w 2.4 l 0.15 nf 2 {*}$mos]
    dict set cells swp  [resistors_make xswp sky130_fd_pr__pfet_01v8_lvt w 3.3 l 0.35 nf 60 {*}$mos]
    dict set cells invn [resistors_make xinvn sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 {*}$mos]
    dict set cells invp [resistors_make xinvp sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 {*}$mos]
    dict set cells array [resistors_make xrarray sky130_fd_pr__res_high_po_0p35 \
        w $resistors_trim_width l $resistors_trim_length nx 64 guard 1]
    dict set cells fixed [resistors_make xrfixed sky130_fd_pr__res_high_po_0p35 \
        w $resistors_trim_width l $resistors_trim_fixed_length nx 3 guard 1]
    dict set cells rpd [resistors_make xrpd sky130_fd_pr__res_generic_pd__hv \
        w $resistors_divider_pd_width l [expr {$resistors_divider_pd_length / $resistors_divider_pd_segments}] \
        nx $resistors_divider_pd_segments guard 1]
    dict set cells rpo [resistors_make xrpo sky130_fd_pr__res_high_po_1p41 \
        w $resistors_divider_po_width l [expr {$resistors_divider_po_length / $resistors_divider_po_segments}] \
        nx $resistors_divider_po_segments guard 1]
    dict set cells rmid [resistors_make xrmid sky130_fd_pr__res_high_po_1p41 \
        w $resistors_divider_po_width l [expr {$resistors_divider_mid_length / $resistors_divider_mid_segments}] \
        nx $resistors_divider_mid_segments guard 1]

    load master_resistors -force
    snap internal

    # --------------------------------------------------------------------------
    # First pass: pins, extents and trunks
    # --------------------------------------------------------------------------

    set resistors_dry 1
    set left 300
    lassign [resistors_group {resistors_resistor_group $cells $left 0}] resistor_pins resistor_extent
    set inverter_left [expr {$resistors_right + 600}]
    lassign [resistors_group {resistors_inverter_row $cells invn $inverter_left 0 vss}] invn_pins invn_extent
    lassign [resistors_group {resistors_inverter_row $cells invp $inverter_left 0 vdd}] invp_pins invp_extent
    lassign [resistors_group {resistors_switch_row $cells $left 0}] switch_pins switch_extent

    set channels [dict create]
    foreach {name pins} [list resistor $resistor_pins invn $invn_pins invp $invp_pins switch $switch_pins] {
        dict set channels ${name}_low  [resistors_side $pins low]
        dict set channels ${name}_high [resistors_side $pins high]
    }

    # A net in more than one channel, or a port, gets a metal3 trunk at the
    # mean of its pins.
    set ports {refp refn dp dn mp mn t0 t1 t2 t3 t4 vdd vss}
    set seen [dict create]
    set xs [dict create]
    dict for {channel pins} $channels {
        foreach pin $pins {
            set net [lindex $pin 1]
            dict set seen $net $channel 1
            dict lappend xs $net [lindex $pin 2]
        }
    }
    set wanted {}
    dict for {net places} $xs {
        if {[dict size [dict get $seen $net]] < 2 && $net ni $ports} continue
        set sum 0
        foreach value $places {set sum [expr {$sum + $value}]}
        lappend wanted [list $net [expr {round($sum / [llength $places])}]]
    }
    set wanted [lsort -integer -index 1 $wanted]
    set trunk [dict create]
    set previous -1000000
    set previous_port -1000000
    foreach item $wanted {
        lassign $item net tx
        set tx [expr {max($tx, $previous + 200)}]
        if {$net in $ports} {
            set tx [expr {max($tx, $previous_port + 400)}]
            set previous_port $tx
        }
        dict set trunk $net $tx
        set previous $tx
    }

    # --------------------------------------------------------------------------
    # Heights
    # --------------------------------------------------------------------------

    foreach {channel pins} $channels {
        dict set height $channel [resistors_channel_height $pins $trunk]
    }
    set bottom [expr {[dict get $height resistor_low] + 100}]
    set resistor_y [expr {$bottom - [lindex $resistor_extent 1]}]
    set invn_y [expr {$bottom + [dict get $height invn_low]}]
    set invn_top [expr {$invn_y + [lindex $invn_extent 3] - [lindex $invn_extent 1]}]
    set invp_y [expr {$invn_top + [dict get $height invn_high] + [dict get $height invp_low]}]
    set invp_top [expr {$invp_y + [lindex $invp_extent 3] - [lindex $invp_extent 1]}]
    set upper [expr {max($resistor_y + [lindex $resistor_extent 3], $invp_top + [dict get $height invp_high])}]
    set switch_y [expr {$upper + [dict get $height resistor_high] + [dict get $height switch_low]}]
    set switch_top [expr {$switch_y + [lindex $switch_extent 3] - [lindex $switch_extent 1]}]
    set top [expr {$switch_top + [dict get $height switch_high] + 200}]

    # --------------------------------------------------------------------------
    # Second pass: devices and channels
    # --------------------------------------------------------------------------

    set resistors_dry 0
    set taps [dict create]
    set pins [resistors_resistor_group $cells $left $resistor_y]
    resistors_channel [resistors_side $pins low] $trunk $bottom -1
    resistors_channel [resistors_side $pins high] $trunk $upper 1
    set pins [resistors_inverter_row $cells invn $inverter_left $invn_y vss]
    resistors_channel [resistors_side $pins low] $trunk $invn_y -1
    resistors_channel [resistors_side $pins high] $trunk $invn_top 1
    set pins [resistors_inverter_row $cells invp $inverter_left $invp_y vdd]
    resistors_channel [resistors_side $pins low] $trunk $invp_y -1
    resistors_channel [resistors_side $pins high] $trunk $invp_top 1
    set pins [resistors_switch_row $cells $left $switch_y]
    resistors_channel [resistors_side $pins low] $trunk $switch_y -1
    resistors_channel [resistors_side $pins high] $trunk $switch_top 1

    # --------------------------------------------------------------------------
    # Trunks and ports
    # --------------------------------------------------------------------------

    set pins [dict create]
    dict for {net tx} $trunk {
        set ys [lsort -integer [dict get $taps $net]]
        set high [expr {[lindex $ys end] + 50}]
        if {$net in $ports} {set high $top}
        ota_paint metal3 [expr {$tx - 50}] [expr {[lindex $ys 0] - 50}] [expr {$tx + 50}] $high
    }
    foreach net $ports {
        set tx [dict get $trunk $net]
        box [expr {$tx - 50}] [expr {$top - 100}] [expr {$tx + 50}] $top
        label $net FreeSans 0.1um 0 0 0 c metal3
        port make
        dict set pins $net [expr {$tx * 0.005}]
    }

    # lower-left corner to the origin
    select top cell
    lassign [box values] x0 y0 x1 y1
    select area
    move w $x0
    move s $y0
    select clear
    dict for {net x} $pins {
        dict set pins $net [expr {round(($x - $x0 * 0.005) * 1000) / 1000.0}]
    }
    return [dict create width [expr {($x1 - $x0) * 0.005}] height [expr {($y1 - $y0) * 0.005}] pins $pins]
}

# ------------------------------------------------------------------------------
# Drawn alone
# ------------------------------------------------------------------------------

if {[file tail [lindex $argv end]] eq "master_resistors.tcl"} {
    set cell [draw_master_resistors]
    load master_resistors
    puts [format "master_resistors size: %.1f um x %.1f um" [dict get $cell width] [dict get $cell height]]
    cd $resistors_root/build/layout
    writeall force
    gds write master_resistors.gds
    quit -noprompt
}
