# ------------------------------------------------------------------------------
# sense.tcl  CMFB sense resistors, bypass and tap capacitors
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Geometry helpers (microns in, internal units of 5 nm out)
# ------------------------------------------------------------------------------

proc sense_units {value} {
    return [expr {round($value * 200)}]
}

proc sense_box {x1 y1 x2 y2} {
    box values [sense_units $x1] [sense_units $y1] [sense_units $x2] [sense_units $y2]
}

proc sense_paint {layer x1 y1 x2 y2} {
    sense_box $x1 $y1 $x2 $y2
    paint $layer
}

# Square of one layer centred on a point
proc sense_square {layer x y size} {
    set half [expr {$size / 2.0}]
    sense_paint $layer [expr {$x - $half}] [expr {$y - $half}] \
                       [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal3, with via2 set above via1 rather than stacked on it
proc sense_stack {x y} {
    sense_square metal1 $x $y 0.5
    sense_square via1   $x $y 0.3
    sense_paint  metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
                        [expr {$x + 0.25}] [expr {$y + 0.85}]
    sense_square via2   $x [expr {$y + 0.6}] 0.3
}

# Generated device, named after the cell's prefix when there is one
proc sense_device {device name prefix args} {
    magic::gencell sky130::$device $prefix$name {*}$args
    if {$prefix ne ""} {
        cellname rename [instance list celldef $prefix$name] $prefix$name
    }
}

# Jumper between adjacent segment heads
proc sense_bar {x1 x2 y} {
    sense_paint metal1 [expr {$x1 - 0.125}] [expr {$y - 0.2}] [expr {$x2 + 0.125}] [expr {$y + 0.2}]
}

# Jumper from head to head over two segments, routed outside the guard ring
proc sense_span {x1 x2 head level outer} {
    foreach x [list $x1 $x2] {
        sense_paint metal1 [expr {$x - 0.125}] [expr {min($head, $outer)}] \
                           [expr {$x + 0.125}] [expr {max($head, $outer)}]
    }
    sense_paint metal1 [expr {$x1 - 0.125}] [expr {min($level, $outer)}] \
                       [expr {$x2 + 0.125}] [expr {max($level, $outer)}]
}

# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------

# The master's copy is drawn as its own cell, with a prefix on every device
# cell.
proc draw_sense {{cell ota_sense} {prefix {}}} {
    load $cell -force
    snap internal

    # clear a copy left on disk by an earlier run
    select top cell
    select area
    delete
    select clear

    # resistor block: 20 segments of 50 um per resistor, dummies at the ends
    set segments  42
    set length    50
    set pitch     0.83
    set head_top  [expr {($length - 0.16) / 2.0 + 2.16}]
    set ring_top  [expr {$head_top + 0.65}]
    set span_low  [expr {$ring_top + 0.3}]
    set span_high [expr {$span_low + 0.3}]

    # ------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------

    # The generator aligns its fixed box, not the well, to the cursor box,
    # so a trial instance is placed first to learn the offset.
    set parameters [list w 0.35 l $length nx $segments guard 1]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${prefix}resistors {*}$parameters
    select cell ${prefix}resistors
    set bounds [box values]
    delete
    set half_width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 400.0}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 400.0}]
    set centre_x $half_width
    set centre_y $span_high
    box values [expr {-[lindex $bounds 0]}] \
               [expr {[sense_units [expr {$centre_y - $half_height}]] - [lindex $bounds 1]}] \
               [expr {-[lindex $bounds 0]}] \
               [expr {[sense_units [expr {$centre_y - $half_height}]] - [lindex $bounds 1]}]
    sense_device sky130_fd_pr__res_high_po_0p35 resistors $prefix {*}$parameters

    set position_x {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend position_x [expr {$centre_x + ($k - ($segments - 1) / 2.0) * $pitch}]
    }

    # Positions 1 to 40 run A B B A in groups of four (A = xrsp, B = xrsn),
    # so both resistors share one centroid. Each group is wired as nested
    # jumpers on metal1 (bars between neighbouring heads, spans over two
    # segments outside the guard ring), which needs no second layer.
    # Positions 0 and 41 are dummies.
    set bar_y   [expr {$head_top - 1.1}]
    set drop_y  [expr {$head_top - 0.6}]

    for {set group 0} {$group < 10} {incr group} {
        set first [expr {4 * $group + 1}]
        foreach {side bar span} [list -1 [expr {$first + 1}] $first \
                                       1 [expr {$first + 3}] [expr {$first + 2}]] {
            if {$side == 1 && $group == 9} { continue }
            set x1 [lindex $position_x $bar]
            set x2 [lindex $position_x [expr {$bar + 1}]]
            sense_bar $x1 $x2 [expr {$centre_y + $side * $bar_y}]
            set x1 [lindex $position_x $span]
            set x2 [lindex $position_x [expr {$span + 3}]]
            sense_span $x1 $x2 [expr {$centre_y + $side * $drop_y}] \
                [expr {$centre_y + $side * $span_low}] [expr {$centre_y + $side * $span_high}]
        }
    }

    # dummy heads tied to the guard ring on local interconnect
    set ring_inner [expr {[lindex $position_x end] - $centre_x + 0.175 + 0.48}]
    foreach side {-1 1} {
        set y [expr {$centre_y + $side * $bar_y}]
        sense_paint locali [expr {$centre_x - $ring_inner}] [expr {$y - 0.25}] \
                           [expr {[lindex $position_x 0] - 0.175}] [expr {$y + 0.25}]
        sense_paint locali [expr {[lindex $position_x end] + 0.175}] [expr {$y - 0.25}] \
                           [expr {$centre_x + $ring_inner}] [expr {$y + 0.25}]
    }

    # ------------------------------------------------------------------
    # Terminals: outp at 1, cms at 2 and 40, outn at 39
    # ------------------------------------------------------------------

    set stack_y [expr {$centre_y + $span_high + 0.7}]
    set bus_y   [expr {$stack_y + 2.0}]
    set top_head [expr {$centre_y + $drop_y}]

    set outp_x [lindex $position_x 1]
    set outn_x [lindex $position_x 39]
    foreach x [list $outp_x $outn_x] {
        sense_paint metal1 [expr {$x - 0.125}] $top_head [expr {$x + 0.125}] $stack_y
        sense_stack $x $stack_y
    }

    foreach position {2 40} {
        set x [lindex $position_x $position]
        sense_paint metal1 [expr {$x - 0.125}] $top_head [expr {$x + 0.125}] $bus_y
        sense_square metal1 $x $bus_y 0.5
        sense_square via1   $x $bus_y 0.3
    }
    sense_paint metal2 [expr {[lindex $position_x 2] - 0.25}] [expr {$bus_y - 0.25}] \
                       [expr {[lindex $position_x 40] + 0.25}] [expr {$bus_y + 0.25}]

    # ------------------------------------------------------------------
    # Bypass capacitors on one cms bottom plate
    # ------------------------------------------------------------------

    # The pair sits midway between the outp and outn stubs so that both
    # top-plate straps have the same length. The outn unit is mirrored.
    set middle    [expr {($outp_x + $outn_x) / 2.0}]
    set cap_y     [expr {$bus_y + 2.0 + 3.7}]
    set cap_left  [expr {$middle - 5.5}]
    set cap_right [expr {$middle + 5.5}]

    sense_box [expr {$cap_left - 3.7}] [expr {$cap_y - 3.7}] \
              [expr {$cap_left - 3.7}] [expr {$cap_y - 3.7}]
    sense_device sky130_fd_pr__cap_mim_m3_1 bypass_p $prefix w 7 l 7
    sense_box [expr {$cap_right - 5.16}] [expr {$cap_y - 3.7}] \
              [expr {$cap_right - 5.16}] [expr {$cap_y - 3.7}]
    sense_device sky130_fd_pr__cap_mim_m3_1 bypass_n $prefix w 7 l 7
    select cell ${prefix}bypass_n
    sideways
    select clear

    sense_paint metal3 [expr {$cap_left - 3.7}] [expr {$cap_y - 3.7}] \
                       [expr {$cap_right + 3.7}] [expr {$cap_y + 3.7}]
    sense_paint metal3 [expr {$middle - 0.5}] [expr {$bus_y - 0.25}] \
                       [expr {$middle + 0.5}] $cap_y
    sense_square via2  $middle $bus_y 0.3

    # top-plate straps to the stubs
    foreach {plate stub} [list [expr {$cap_left - 3.3}] $outp_x \
                               [expr {$cap_right + 3.3}] $outn_x] {
        sense_paint metal4 [expr {min($plate, $stub - 0.4)}] [expr {$cap_y - 0.5}] \
                           [expr {max($plate, $stub + 0.4)}] [expr {$cap_y + 0.5}]
        sense_square via3 $stub $cap_y 0.4
    }

    # ------------------------------------------------------------------
    # Tap capacitors, cms to vss
    # ------------------------------------------------------------------

    # A column at the left, top plates strapped on metal4 to the cms stub,
    # bottom plates one metal3 strip that leaves as the vss stub. The units
    # are mirrored, because the generator brings the bottom plate up to
    # metal4 on the side that the straps would cross.
    set tap_x     9.0
    set tap_pitch 9.0
    set tap_first [expr {$cap_y + 3.7 + 2.5 + 3.7}]
    for {set unit 0} {$unit < 3} {incr unit} {
        set y [expr {$tap_first + $unit * $tap_pitch}]
        sense_box [expr {$tap_x - 5.16}] [expr {$y - 3.7}] [expr {$tap_x - 5.16}] [expr {$y - 3.7}]
        sense_device sky130_fd_pr__cap_mim_m3_1 tap_$unit $prefix w 7 l 7
        select cell ${prefix}tap_$unit
        sideways
        select clear
        sense_paint metal4 $tap_x [expr {$y - 0.5}] [expr {$middle + 0.4}] [expr {$y + 0.5}]
        sense_square via3 $middle $y 0.4
    }
    set tap_last [expr {$tap_first + 2 * $tap_pitch}]
    sense_paint metal3 [expr {$tap_x - 3.7}] [expr {$tap_first - 3.7}] \
                       [expr {$tap_x + 3.7}] [expr {$tap_last + 3.7}]

    # ------------------------------------------------------------------
    # Pin stubs and ports
    # ------------------------------------------------------------------

    set top [expr {$tap_last + 3.7 + 2.0}]
    set pins [dict create outp $outp_x outn $outn_x cms $middle vss $tap_x]
    sense_paint metal3 [expr {$tap_x - 1.0}] $tap_last [expr {$tap_x + 1.0}] $top
    foreach net {outp outn} {
        set x [dict get $pins $net]
        sense_paint metal3 [expr {$x - 0.25}] [expr {$stack_y + 0.35}] [expr {$x + 0.25}] $top
    }
    sense_paint metal3 [expr {$middle - 0.25}] $cap_y [expr {$middle + 0.25}] $top

    set index 1
    foreach net {outp outn cms vss} {
        set x [dict get $pins $net]
        set half [expr {$net eq "vss" ? 1.0 : 0.25}]
        sense_box [expr {$x - $half}] [expr {$top - 0.5}] [expr {$x + $half}] $top
        label $net FreeSans 0.1um 0 0 0 c metal3
        port make $index
        incr index
    }

    select top cell
    set bounds [box values]
    select clear
    dict for {net x} $pins {
        dict set pins $net [expr {round($x * 1000) / 1000.0}]
    }
    return [dict create \
        width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
        height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] \
        pins   $pins]
}
