# ------------------------------------------------------------------------------
# banks.tcl  switched C1 and C2 banks with their drivers
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

set bank_c1_unit_length 9.0
set bank_c2_unit_length 10
set bank_c1_units       21
set bank_c2_units       15
set bank_gate_length    10.45
set bank_gate_fingers   7
set fixed_gate_length   10.4
set fixed_gate_fingers  2

# ------------------------------------------------------------------------------
# Array geometry (um)
# ------------------------------------------------------------------------------

# The p side's units take the columns marked P and the n side's the mirrored
# columns marked N, so both centroids fall on the middle column. Columns D
# and the top row are dummies on vss; the bottom row's units are dummies on
# their own column's bottom plate.
set bank_columns    {D P N N D P P N D}
set bank_pitch_y    12.0

# Bottom plates of neighbouring columns are different nets, and a unit's MIM
# must stay 1.34 um from any other net's metal3 (capm.11), so the columns
# stand 0.7 um further apart than in the fixed array.
set bank_pitch_x    13.1

# The middle column's bottom plate is widened on its left to the width of a
# mirrored unit's, so the columns either side of it stand this much further
# out.
set bank_axis_gap   0.8

# bars and buses under the array, as depths below its bottom plates
set bank_bar_depth  {bottom_n 1.5  bottom_p 3.1  vss 4.7  top_n 7.2  top_p 10.2}
set bank_stack      11.0

proc bank_array_width {} {
    global bank_columns bank_pitch_x bank_axis_gap
    set middle [expr {[llength $bank_columns] / 2}]
    return [expr {2 * (5.2 + $middle * $bank_pitch_x + $bank_axis_gap)}]
}

# ------------------------------------------------------------------------------
# One bank cell
# ------------------------------------------------------------------------------

# Draws a bank in the core's own coordinates, so it is placed at the origin.
# Devices sit in rows above the channel, drawn by ota_row, with every trunk at
# the rows' left end; the array stands above them. Trunks of the nets in pins
# run down to the cell's bottom edge, where the core's stubs take them on.
proc draw_bank {cell settings stubs} {
    global bank_columns bank_pitch_x bank_pitch_y bank_axis_gap \
        bank_bar_depth bank_stack
    dict with settings {}

    load $cell -force
    snap internal

    # clear a copy left on disk by an earlier run
    select top cell
    select area
    delete
    select clear

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------

    set last   [expr {[llength $bank_columns] - 1}]
    set middle [expr {$last / 2}]
    set axis   [expr {$array_left + [bank_array_width] / 2.0}]
    set column_x {}
    for {set column 0} {$column <= $last} {incr column} {
        set offset [expr {$column - $middle}]
        set shift  [expr {$offset > 0 ? $bank_axis_gap : ($offset < 0 ? -$bank_axis_gap : 0)}]
        lappend column_x [expr {$axis + $offset * $bank_pitch_x + $shift}]
    }

    # ------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------

    # Trunks keep clear of the fingers under the columns, of the dummies' leg
    # under the middle column, and of the transconductors' stubs that reach
    # the same height in the channel.
    set obstacles [list [list vss $axis 0]]
    foreach code $bank_columns x $column_x {
        if {$code ne "D"} {
            lappend obstacles [list [dict get $bottom_nets $code] $x 0]
        }
    }
    set trunk_x [dict create]
    set x $left
    foreach net [concat $pins $locals] {
        set half [stub_half $net]
        set x [expr {max($x, $left + $half)}]
        set span [expr {$net in $pins ? [stub_span $net $bottom] : {}}]
        while {![clear_of $obstacles $x $half] ||
               ($span ne {} && ![clear_of $stubs $x $half $span])} {
            set x [expr {$x + 0.25}]
            if {$x > $left + 60.0} {
                error "no place for the trunk of $net in $cell"
            }
        }
        dict set trunk_x $net $x
        lappend obstacles [list $net $x 0]
    }

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    set trunk [dict create]
    set trunks_right $left
    dict for {net x} $trunk_x {
        dict set trunk $net [um $x]
        set trunks_right [expr {max($trunks_right, $x + [stub_half $net])}]
    }
    set taps  [dict create]
    set row_x [um [expr {$trunks_right + 1.0}]]
    set base  [um $bottom]
    foreach row $rows {
        set base [expr {[ota_row $row $base] + 200}]
    }

    # ------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------

    set half_height  [expr {$unit_length / 2.0 + 0.2}]
    set array_bottom [expr {$base / 200.0 + $bank_stack}]
    set first_y      [expr {$array_bottom + $half_height}]
    set side_columns [lsearch -all $bank_columns P]
    set active_rows  [expr {($units + [llength $side_columns] - 1) / [llength $side_columns]}]
    set row_count    [expr {$active_rows + 2}]
    set top_y        [expr {$first_y + ($row_count - 1) * $bank_pitch_y}]

    # Positions left over when the units do not fill the columns become
    # dummies at the top of the first P columns and of their N twins.
    set spare [expr {[llength $side_columns] * $active_rows - $units}]
    set spares {}
    foreach column [lrange $side_columns 0 [expr {$spare - 1}]] {
        lappend spares $column [expr {$last - $column}]
    }

    set tops [dict create]
    for {set column 0} {$column <= $last} {incr column} {
        set code [lindex $bank_columns $column]
        set x    [lindex $column_x $column]
        set mirrored [expr {$column > $middle}]
        for {set row 0} {$row < $row_count} {incr row} {
            set y [expr {$first_y + $row * $bank_pitch_y}]
            capacitors_unit unit_c${column}_r$row $x $y $unit_length $mirrored
            set active [expr {$code ne "D" && $row > 0 && $row < $row_count - 1 &&
                              !($column in $spares && $row == $active_rows)}]
            if {$active} {
                capacitors_via4 $x $y
                dict lappend tops $column $y
            } else {
                capacitors_tie $x $y $mirrored
            }
        }

        # bottom plates: a strip a column, the dummies' strips joined over the top row
        if {$column == $middle} {
            set plate_left  [expr {$x - 6.66}]
            set plate_right [expr {$x + 6.66}]
        } elseif {$mirrored} {
            set plate_left  [expr {$x - 6.66}]
            set plate_right [expr {$x + 5.2}]
        } else {
            set plate_left  [expr {$x - 5.2}]
            set plate_right [expr {$x + 6.66}]
        }
        if {$code eq "D"} {
            rect metal3 $plate_left $array_bottom $plate_right [expr {$top_y + $half_height}]
        } else {
            rect metal3 $plate_left $array_bottom $plate_right \
                [expr {$top_y - $bank_pitch_y + $half_height}]
        }
    }
    rect metal3 [expr {[lindex $column_x 0] - 5.2}] [expr {$top_y - $half_height}] \
                [expr {[lindex $column_x end] + 5.2}] [expr {$top_y + $half_height}]

    # ------------------------------------------------------------------
    # Bars, buses and the tracks and fingers down to them
    # ------------------------------------------------------------------

    # Top plates come down on metal5 to metal4 buses, bottom plates on metal3
    # fingers to metal4 bars above the buses.
    set level [dict create]
    dict set level [dict get $bottom_nets N] [dict get $bank_bar_depth bottom_n]
    dict set level [dict get $bottom_nets P] [dict get $bank_bar_depth bottom_p]
    dict set level vss                       [dict get $bank_bar_depth vss]
    dict set level [dict get $top_nets N]    [dict get $bank_bar_depth top_n]
    dict set level [dict get $top_nets P]    [dict get $bank_bar_depth top_p]
    dict for {net depth} $level {
        dict set level $net [expr {$array_bottom - $depth}]
    }

    set reach [dict create vss $axis]
    dict for {column ys} $tops {
        set code [lindex $bank_columns $column]
        set x    [lindex $column_x $column]

        set net [dict get $top_nets $code]
        set bus_y [dict get $level $net]
        rect metal5 [expr {$x - 0.8}] [expr {$bus_y - 0.8}] \
                    [expr {$x + 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        capacitors_via4 $x $bus_y
        dict lappend reach $net $x

        set net [dict get $bottom_nets $code]
        set bar_y [dict get $level $net]
        rect metal3 [expr {$x - 0.25}] [expr {$bar_y - 0.25}] [expr {$x + 0.25}] [expr {$array_bottom + 0.5}]
        via3_at $x $bar_y
        dict lappend reach $net $x
    }

    # the dummies' leg
    set vss_y [dict get $level vss]
    rect metal3 [expr {$axis - 1.0}] [expr {$vss_y - 0.5}] [expr {$axis + 1.0}] [expr {$array_bottom + 0.5}]
    via3_at [expr {$axis - 0.5}] $vss_y
    via3_at [expr {$axis + 0.5}] $vss_y

    dict for {net y} $level {
        set xs [concat [dict get $reach $net] [dict get $trunk_x $net]]
        set half [expr {$net in [dict values $top_nets] ? 0.8 : 0.5}]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
        via3_at [dict get $trunk_x $net] $y
    }

    # ------------------------------------------------------------------
    # Trunks and ports
    # ------------------------------------------------------------------

    dict for {net x} $trunk_x {
        set ys {}
        if {[dict exists $taps $net]} {
            foreach y [dict get $taps $net] {
                lappend ys [expr {$y / 200.0}]
            }
        }
        if {[dict exists $level $net]} {
            lappend ys [dict get $level $net]
        }
        set low  [expr {$net in $pins ? $bottom : [tcl::mathfunc::min {*}$ys] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        set half [stub_half $net]
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }

    set index 1
    set pin_x {}
    foreach net $pins {
        set x    [dict get $trunk_x $net]
        set half [stub_half $net]
        box [um [expr {$x - $half}]] [um $bottom] [um [expr {$x + $half}]] [um [expr {$bottom + 0.5}]]
        label $net FreeSans 0.1um 0 0 0 c metal3
        port make $index
        incr index
        lappend pin_x $net $x
    }
    return [dict create pins $pin_x]
}

# ------------------------------------------------------------------------------
# Both banks
# ------------------------------------------------------------------------------

# Short devices are drawn one finger each: the generator alternates the gate
# contacts of a short multi-finger device between top and bottom, and the
# rows join gates on top only. The 0.5 um wide nfet of the first buffer stage
# ends its row, because the strap of a second ring net would cross its gate
# stub.
proc draw_banks {stubs bottom c1_right c2_left} {
    global bank_c1_units bank_c2_units bank_c1_unit_length bank_c2_unit_length \
        bank_gate_length bank_gate_fingers \
        fixed_gate_length fixed_gate_fingers

    # ------------------------------------------------------------------
    # C1 bank with the mode buffer
    # ------------------------------------------------------------------

    set row [list \
        [list xbufap sky130_fd_pr__pfet_01v8 1  0.15 1 {ring bw5b} bw5  vdd {}] \
        [list xbufbp sky130_fd_pr__pfet_01v8 2  0.15 1 {ring bw5d} bw5b vdd {}] \
        [list xbufbn sky130_fd_pr__nfet_01v8 1  0.15 1 {ring bw5d} bw5b vss {}]]
    foreach side {p n} {
        foreach finger {1 2} {
            lappend row [list xs1$side$finger sky130_fd_pr__nfet_01v8 12 0.15 1 [list ring b1$side] bw5d vss {}]
        }
    }
    lappend row [list xbufan sky130_fd_pr__nfet_01v8 0.5 0.15 1 {ring bw5b} bw5 vss {}]

    set c1 [draw_bank bank_c1 [dict create \
        left        0.5 \
        bottom      $bottom \
        array_left  [expr {$c1_right - [bank_array_width]}] \
        units       $bank_c1_units \
        unit_length $bank_c1_unit_length \
        top_nets    {P n1p N n1n} \
        bottom_nets {P b1p N b1n} \
        rows        [list $row] \
        pins        {bw5 vss vdd n1p n1n bw5d} \
        locals      {b1p b1n bw5b}] $stubs]

    # ------------------------------------------------------------------
    # C2 banks, their drivers and the fixed C2's gate oxide
    # ------------------------------------------------------------------

    # One row a side: the channel-side driver, the switch, then the fixed and
    # the switched gate oxide. Rings of nfets side by side are 0.5 um apart.
    set ring_gap 100
    set rows {}
    foreach side {p n} {
        set row [list [list xd2${side}p sky130_fd_pr__pfet_01v8 4 0.15 1 [list ring g2$side] bw5d vdd {}]]
        foreach finger {1 2 3 4} {
            set gap [expr {$finger == 1 ? {} : $ring_gap}]
            lappend row [list xd2${side}n$finger sky130_fd_pr__nfet_01v8 10 0.15 1 [list ring g2$side] bw5d vss {} $gap]
        }
        foreach finger {1 2} {
            lappend row [list xs2$side$finger sky130_fd_pr__nfet_01v8 12 0.15 1 [list ring b2$side] bw5d vss {} $ring_gap]
        }
        lappend row [list xmos$side sky130_fd_pr__nfet_01v8 10 $fixed_gate_length $fixed_gate_fingers \
            [lrepeat [expr {$fixed_gate_fingers + 1}] ring] [lrepeat $fixed_gate_fingers out$side] vss {} $ring_gap]
        lappend row [list xg2$side sky130_fd_pr__nfet_01v8 10 $bank_gate_length $bank_gate_fingers \
            [lrepeat [expr {$bank_gate_fingers + 1}] g2$side] [lrepeat $bank_gate_fingers out$side] vss {} $ring_gap]
        lappend rows $row
    }

    set c2 [draw_bank bank_c2 [dict create \
        left        $c2_left \
        bottom      $bottom \
        array_left  $c2_left \
        units       $bank_c2_units \
        unit_length $bank_c2_unit_length \
        top_nets    {P outp N outn} \
        bottom_nets {P b2p N b2n} \
        rows        $rows \
        pins        {vss vdd outp outn bw5d} \
        locals      {b2p b2n g2p g2n}] $stubs]

    return [dict create bank_c1 $c1 bank_c2 $c2]
}
