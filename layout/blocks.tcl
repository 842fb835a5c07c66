# ------------------------------------------------------------------------------
# blocks.tcl  placement, trunks and output for the small blocks
# ------------------------------------------------------------------------------

# Coordinates are internal units (0.005 um), as in ota.tcl, which must be
# sourced first.

# ------------------------------------------------------------------------------
# Passive devices
# ------------------------------------------------------------------------------

# Upright poly resistor centred on x, with its guard ring's bottom at y.
# Returns the bounding box and the heights of the two heads' centres.
proc blocks_place_resistor {name device w l x y} {
    set bbox [gencell_at $name $device 0 $y [list w $w l $l guard 1]]
    set half [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2}]
    select cell $name
    move e [expr {$x - $half}]
    set bbox [box values]
    select clear
    set centre [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    set offset [expr {round(($l / 2.0 + 0.9975) * 200)}]
    return [dict create bbox $bbox heads [list [expr {$centre - $offset}] [expr {$centre + $offset}]]]
}

# MIM capacitor with its bottom plate's lower-left corner at (x, y). The
# generator's default limit of 30 um is lifted for a single large plate.
proc blocks_place_mim {name w l x y} {
    set bbox [gencell_at $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l wmax 60 lmax 60]]
    return [dict create bbox $bbox]
}

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

# Metal3 trunks over their taps. Port trunks run on to the top edge, where
# they are labelled and made ports in the schematic's order.
proc blocks_trunks {trunk width taps ports internal top} {
    foreach net [concat $ports $internal] {
        set tx [dict get $trunk $net]
        set half [expr {[dict get $width $net] / 2}]
        set ys [lsort -integer [dict get $taps $net]]
        set high [expr {$net in $ports ? $top : [lindex $ys end] + 50}]
        ota_paint metal3 [expr {$tx - $half}] [expr {[lindex $ys 0] - 50}] [expr {$tx + $half}] $high
    }
    set index 1
    foreach net $ports {
        set tx [dict get $trunk $net]
        set half [expr {[dict get $width $net] / 2}]
        box [expr {$tx - $half}] [expr {$top - 100}] [expr {$tx + $half}] $top
        label $net FreeSans 0.1um 0 0 0 c metal3
        port make $index
        incr index
    }
}

# ------------------------------------------------------------------------------
# Names and output
# ------------------------------------------------------------------------------

# Every device cell takes the block's prefix and an instance's name, so that
# blocks read into one session cannot collide. The generator gives equal
# devices one cell, which is renamed once.
proc blocks_name_devices {prefix} {
    foreach instance [cellname list childinst $prefix] {
        select cell $instance
        set definition [instance list celldef]
        if {![string match ${prefix}_* $definition]} {
            cellname rename $definition ${prefix}_$instance
        }
    }
    select clear
}

proc blocks_finish {cell out} {
    load $cell
    select top cell
    set size [box size]
    select clear
    cd $out
    gds write $cell.gds
    puts [format "%s size: %.1f um x %.1f um" $cell [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
    quit -noprompt
}
