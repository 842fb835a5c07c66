# ------------------------------------------------------------------------------
# capacitors.tcl  C1 and C2 common-centroid MIM array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------

set c1_unit_length  8.4
set c2_unit_length  10

# ------------------------------------------------------------------------------
# Geometry helpers (microns in, internal units of 5 nm out)
# ------------------------------------------------------------------------------

proc capacitors_units {value} {
    return [expr {round($value * 200)}]
}

proc capacitors_box {x1 y1 x2 y2} {
    box values [capacitors_units $x1] [capacitors_units $y1] \
               [capacitors_units $x2] [capacitors_units $y2]
}

proc capacitors_paint {layer x1 y1 x2 y2} {
    capacitors_box $x1 $y1 $x2 $y2
    paint $layer
}

# A via4 is drawn as its 1.18 um metal4 landing, centred on the point.
proc capacitors_via4 {x y} {
    capacitors_paint via4 [expr {$x - 0.59}] [expr {$y - 0.59}] \
                          [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# ------------------------------------------------------------------------------
# One MIM unit, placed by the centre of its capm
# ------------------------------------------------------------------------------

# The generator puts the capm 0.73 um left of the cell's centre and the
# bottom-plate via3 column on its right. Units right of the axis are mirrored,
# so that every n-side unit is the exact mirror image of its p-side twin.
proc capacitors_unit {name x y length mirrored} {
    set half_height [expr {$length / 2.0 + 0.2}]
    if {$mirrored} {
        set left [expr {$x - 6.66}]
    } else {
        set left [expr {$x - 5.2}]
    }
    capacitors_box $left [expr {$y - $half_height}] $left [expr {$y - $half_height}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l $length
    if {$mirrored} {
        select cell $name
        sideways
        select clear
    }
}

# Ties a dummy's top plate to its own bottom-plate strip.
proc capacitors_tie {x y mirrored} {
    if {$mirrored} {
        capacitors_paint metal4 [expr {$x - 6.4}] [expr {$y - 1.0}] [expr {$x - 4.8}] [expr {$y + 1.0}]
    } else {
        capacitors_paint metal4 [expr {$x + 4.8}] [expr {$y - 1.0}] [expr {$x + 6.4}] [expr {$y + 1.0}]
    }
}

# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------

proc draw_capacitors {} {
    global c1_unit_length c2_unit_length
    load core_capacitors -force
    snap internal

    # clear a copy left on disk by an earlier run
    select top cell
    select area
    delete
    select clear

    # unit map, top row first, columns -4 to +4 (ring of dummies not shown)
    #   P1 N1  C1 unit on n1p, n1n
    #   P2 N2  C2 unit on outp, outn    --     dummy
    set map {
        -- -- N2 P2 -- N2 P2 -- --
        -- P2 N1 -- -- -- P1 N2 --
        P1 P2 N2 -- -- -- P2 N2 N1
        N2 P2 N1 -- -- -- P1 N2 P2
        N2 -- -- -- -- -- -- -- P2
        N2 P2 N1 -- -- -- P1 N2 P2
        P1 P2 N2 -- -- -- P2 N2 N1
        -- P2 N1 -- -- -- P1 N2 --
        -- -- N2 P2 -- N2 P2 -- --
    }
    set nets {P1 n1p N1 n1n P2 outp N2 outn -- vss}

    # pitches, centre, buses and stubs (um)
    set pitch_x    12.4
    set pitch_y    12.0
    set sheet_low  16.4
    set centre_x   [expr {5 * $pitch_x + 5.2}]
    set centre_y   [expr {$sheet_low + 5 * $pitch_y + 5.2}]
    set sheet_top  [expr {$centre_y + 5 * $pitch_y + 5.2}]
    set sheet_end  [expr {2 * $centre_x}]
    set bus_y      {n1p 13.6  outp 10.0  outn 6.4  n1n 2.8}
    set stub_x     {outp -9.0  n1p -3.5  vss 0.0  n1n 3.5  outn 9.0}

    # ------------------------------------------------------------------
    # Units, with a ring of dummies
    # ------------------------------------------------------------------

    set units [dict create]
    for {set row -5} {$row <= 5} {incr row} {
        for {set column -5} {$column <= 5} {incr column} {
            if {abs($row) == 5 || abs($column) == 5} {
                set code --
            } else {
                set code [lindex $map [expr {(4 - $row) * 9 + $column + 4}]]
            }
            set net [dict get $nets $code]
            set x   [expr {$centre_x + $column * $pitch_x}]
            set y   [expr {$centre_y + $row * $pitch_y}]
            set name [format "unit_%s%d_%s%d" \
                [lindex {l c r} [expr {($column > 0) - ($column < 0) + 1}]] [expr {abs($column)}] \
                [lindex {b m t} [expr {($row > 0) - ($row < 0) + 1}]] [expr {abs($row)}]]
            set length [expr {$code in {P1 N1} ? $c1_unit_length : $c2_unit_length}]
            capacitors_unit $name $x $y $length [expr {$column > 0}]

            if {$net eq "vss"} {
                capacitors_tie $x $y [expr {$column > 0}]
            } else {
                dict lappend units $column $net $y
            }
        }
    }

    # common bottom plate
    capacitors_paint metal3 0 $sheet_low $sheet_end $sheet_top

    # ------------------------------------------------------------------
    # Top-plate tracks on metal5
    # ------------------------------------------------------------------

    # A column of one net is tied by a track down its middle. In a column of
    # two nets each net takes one of the gaps beside the column and reaches
    # its units with short jogs, because a track laid over the other net's
    # plates couples node 1 to the outputs by several fF per crossing. The
    # C1 net takes the gap nearer the axis.
    set bus_span [dict create]
    dict for {column entries} $units {
        set column_nets {}
        foreach {net y} $entries {
            if {$net ni $column_nets} { lappend column_nets $net }
        }
        set column_x [expr {$centre_x + $column * $pitch_x}]
        set sides [dict create]
        if {[llength $column_nets] == 1} {
            dict set sides [lindex $column_nets 0] 0
        } elseif {$column == 0} {
            dict set sides n1p -1
            dict set sides n1n  1
        } else {
            set inner [expr {$column < 0 ? 1 : -1}]
            foreach net $column_nets {
                dict set sides $net [expr {[string match n1* $net] ? $inner : -$inner}]
            }
        }

        dict for {net side} $sides {
            set x   [expr {$column_x + $side * $pitch_x / 2.0}]
            set top 0
            foreach {unit_net y} $entries {
                if {$unit_net ne $net} { continue }
                set top [expr {max($top, $y)}]
                if {$side == 0} {
                    capacitors_via4 $x $y
                } else {
                    set via_x [expr {$column_x + $side * 3.8}]
                    set jog_x [expr {$via_x - $side * 0.71}]
                    capacitors_paint metal5 [expr {min($x, $jog_x)}] [expr {$y - 0.8}] \
                                            [expr {max($x, $jog_x)}] [expr {$y + 0.8}]
                    capacitors_via4 $via_x $y
                }
            }
            set bottom [expr {[dict get $bus_y $net] - 0.8}]
            capacitors_paint metal5 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] [expr {$top + 0.8}]
            capacitors_via4 $x [dict get $bus_y $net]
            dict lappend bus_span $net $x
        }
    }

    # ------------------------------------------------------------------
    # Collector buses on metal4 and pin stubs on metal3
    # ------------------------------------------------------------------

    set pins [dict create]
    foreach net {n1p n1n outp outn vss} {
        set x [expr {$centre_x + [dict get $stub_x $net]}]
        dict set pins $net $x
        if {$net eq "vss"} {
            capacitors_paint metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $sheet_low
            continue
        }
        set y [dict get $bus_y $net]
        set span [concat [dict get $bus_span $net] $x]
        set left  [expr {[tcl::mathfunc::min {*}$span] - 0.8}]
        set right [expr {[tcl::mathfunc::max {*}$span] + 0.8}]
        capacitors_paint metal4 $left [expr {$y - 0.8}] $right [expr {$y + 0.8}]
        capacitors_paint metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$y + 0.5}]
        capacitors_paint via3   [expr {$x - 0.4}] [expr {$y - 0.4}] \
                                [expr {$x + 0.4}] [expr {$y + 0.4}]
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    set index 1
    foreach net {n1p n1n outp outn vss} {
        set x [dict get $pins $net]
        capacitors_box [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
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
