# ------------------------------------------------------------------------------
# ota.tcl  transconductor transistors in matched rows
# ------------------------------------------------------------------------------

# Coordinates are internal units (0.005 um) throughout.

# ------------------------------------------------------------------------------
# Small drawing helpers
# ------------------------------------------------------------------------------

proc ota_paint {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc ota_via1 {x y} {
    ota_paint metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    ota_paint metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    ota_paint via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc ota_via2 {x y} {
    ota_paint metal2 [expr {$x - 37}] [expr {$y - 32}] [expr {$x + 37}] [expr {$y + 32}]
    ota_paint metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    ota_paint via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# mcon, metal1 and via1 on a li ring, up to metal2
proc ota_tap {x y} {
    ota_paint metal1 [expr {$x - 29}] [expr {$y - 32}] [expr {$x + 29}] [expr {$y + 32}]
    ota_paint mcon   [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    ota_paint via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    ota_paint metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}

# Drain list for two sides sharing one row, in a b b a order so that the two
# centroids differ by at most half a column.
proc ota_interleave {count a b} {
    set order {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {lappend order $a} else {lappend order $b}
    }
    return $order
}

# Columns and gates of a device whose drains each take two fingers, sources
# on the ring, and a dummy finger at each end.
proc ota_unit_row {drains gate} {
    set columns {ring ring}
    set gates {ring}
    foreach drain $drains {
        lappend columns $drain ring
        lappend gates $gate $gate
    }
    lappend columns ring
    lappend gates ring
    return [list $columns $gates]
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------

# Places a generated cell with its bounding box's lower-left corner at (x, y)
# and returns the box. The generator aligns its own fixed box to the cursor,
# so a trial instance is drawn first to learn the offset.
proc gencell_at {name device x y parameters} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set bbox [box values]
    delete
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {$y - [lindex $bbox 1]}]
    box $dx $dy $dx $dy
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# Places one generated device with its bounding box's lower-left corner at
# (x, y), and returns its geometry. Gate contacts are drawn on top only, so
# the drain columns can run down across the ring on metal1. The offsets from
# the bounding box were measured on the sky130A generator with these options.
proc ota_device {name device w l nf x y extra} {
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 0 viagt 0 viagl 0 viagr 0 {*}$extra]
    lassign [gencell_at $name $device $x $y $params] x0 y0 x1 y1

    set polarity [string index $device 14]
    set lunits [expr {round($l * 200)}]
    set pitch  [expr {$lunits + 58}]
    if {$polarity eq "p"} {
        set top_well 220
        set pad_low  41
        set ring_in  150
    } else {
        set top_well 210
        set pad_low  32
        set ring_in  140
    }
    set diff_top [expr {$y1 - $top_well}]
    set diff_bot [expr {$y0 + 148}]
    set cx [expr {($x0 + $x1) / 2}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$cx + (2 * $i - $nf) * $pitch / 2}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$cx + (2 * $i - $nf + 1) * $pitch / 2}]
    }
    return [dict create bbox [list $x0 $y0 $x1 $y1] columns $columns fingers $fingers \
        pitch $pitch lunits $lunits diff_top $diff_top diff_bot $diff_bot \
        pad_low [expr {$diff_top + $pad_low}] pad_high [expr {$diff_top + $pad_low + 46}] \
        ring_top [expr {$diff_top + $ring_in}] ring_bot [expr {$diff_bot - 78}] \
        ring_left [expr {$x0 + 53}]]
}

# ------------------------------------------------------------------------------
# Row of devices
# ------------------------------------------------------------------------------

# Each spec is {name device w l nf columns gates ring extra gap}, with the
# generator's extra parameters and the space before the device (default 300).
# A column or gate named ring is tied to the device's guard ring on local
# interconnect. Every other column runs down on metal1 to a metal2 track below
# the row, and every run of fingers on one gate net gets a metal1 bar, a
# metal2 stub and its own metal2 track above the row. Tracks and ring straps
# end on a via2 to their net's metal3 trunk. Returns the top of the row.
#
# The columns of a net in straps take no track below: a metal2 line crosses
# the diffusion instead, with a via1 on each of its columns, so that the row
# is no taller. Device cells are named after the caller's prefix, when it
# has one, in place of the generator's hashed names.
proc ota_row {specs base {straps {}}} {
    upvar 1 trunk trunk taps taps row_x row_x
    set prefix [uplevel 1 {expr {[info exists prefix] ? $prefix : ""}}]

    # nets on the lower tracks
    set low_nets {}
    foreach spec $specs {
        foreach net [lindex $spec 5] {
            if {$net ne "ring" && $net ni $straps && $net ni $low_nets} {lappend low_nets $net}
        }
    }
    set y [expr {$base + 60 + [llength $low_nets] * 110}]

    # devices
    set x $row_x
    set geometry {}
    set top $y
    foreach spec $specs {
        lassign $spec name device w l nf columns gates ring extra gap
        if {$gap ne ""} {incr x [expr {$gap - 300}]}
        set g [ota_device $prefix$name $device $w $l $nf $x $y $extra]
        if {$prefix ne ""} {
            cellname rename [instance list celldef $prefix$name] $prefix$name
        }
        lappend geometry $g
        set x [expr {[lindex [dict get $g bbox] 2] + 300}]
        set top [expr {max($top, [lindex [dict get $g bbox] 3])}]
    }

    # drain tracks below
    set index 0
    foreach net $low_nets {
        set ty [expr {$base + 60 + $index * 110 + 32}]
        set tx [dict get $trunk $net]
        set left  [expr {$tx - 37}]
        set right [expr {$tx + 37}]
        foreach spec $specs g $geometry {
            foreach column [lindex $spec 5] cx [dict get $g columns] {
                if {$column ne $net} continue
                ota_paint metal1 [expr {$cx - 23}] [expr {$ty - 32}] [expr {$cx + 23}] [dict get $g diff_bot]
                ota_via1 $cx $ty
                set left  [expr {min($left, $cx - 32)}]
                set right [expr {max($right, $cx + 32)}]
            }
        }
        ota_paint metal2 $left [expr {$ty - 32}] $right [expr {$ty + 32}]
        ota_via2 $tx $ty
        dict lappend taps $net $ty
        incr index
    }

    # strapped nets across the diffusion
    set index 0
    foreach net $straps {
        set low  0
        set high {}
        foreach spec $specs g $geometry {
            if {$net ni [lindex $spec 5]} continue
            set low [expr {max($low, [dict get $g diff_bot])}]
            set high [expr {$high eq {} ? [dict get $g diff_top] : min($high, [dict get $g diff_top])}]
        }
        set sy [expr {$low + 300 + $index * 200}]
        if {$sy + 132 > $high} {error "ota_row: no room for the strap of $net"}
        set tx [dict get $trunk $net]
        set left  [expr {$tx - 37}]
        set right [expr {$tx + 37}]
        foreach spec $specs g $geometry {
            foreach column [lindex $spec 5] cx [dict get $g columns] {
                if {$column ne $net} continue
                ota_via1 $cx $sy
                set left  [expr {min($left, $cx - 32)}]
                set right [expr {max($right, $cx + 32)}]
            }
        }
        ota_paint metal2 $left [expr {$sy - 32}] $right [expr {$sy + 32}]
        ota_via2 $tx $sy
        dict lappend taps $net $sy
        incr index
    }

    # sources, dummies and ring straps, one strap height per ring net
    set rings {}
    foreach spec $specs g $geometry {
        lassign $spec name device w l nf columns gates ring
        foreach column $columns cx [dict get $g columns] {
            if {$column ne "ring"} continue
            ota_paint locali [expr {$cx - 17}] [expr {[dict get $g ring_bot] - 10}] [expr {$cx + 17}] [expr {[dict get $g diff_bot] + 20}]
        }
        foreach net $gates fx [dict get $g fingers] {
            if {$net ne "ring"} continue
            ota_paint locali [expr {$fx - 17}] [expr {[dict get $g pad_high] - 20}] [expr {$fx + 17}] [expr {[dict get $g ring_top] + 10}]
        }
        if {$ring ni $rings} {lappend rings $ring}
        set sy [expr {[dict get $g diff_bot] + 60 + 110 * [lsearch $rings $ring]}]
        set rx [dict get $g ring_left]
        set tx [dict get $trunk $ring]
        ota_tap $rx $sy
        ota_paint metal2 [expr {min($tx - 37, $rx - 32)}] [expr {$sy - 32}] [expr {max($tx + 37, $rx + 32)}] [expr {$sy + 32}]
        ota_via2 $tx $sy
        dict lappend taps $ring $sy
    }

    # gate bars and stubs, one segment per run of fingers on one net
    set segments {}
    foreach spec $specs g $geometry {
        lassign $spec name device w l nf columns gates ring
        set fingers [dict get $g fingers]
        set half [expr {[dict get $g lunits] / 2 - 4}]
        set start 0
        for {set i 1} {$i <= $nf} {incr i} {
            if {$i < $nf && [lindex $gates $i] eq [lindex $gates $start]} continue
            set net [lindex $gates $start]
            if {$net ne "ring"} {
                set left  [expr {[lindex $fingers $start] - $half}]
                set right [expr {[lindex $fingers [expr {$i - 1}]] + $half}]
                set low   [dict get $g pad_low]
                ota_paint metal1 $left $low $right [dict get $g pad_high]
                set sx [expr {($left + $right) / 2}]
                ota_paint metal1 [expr {$sx - 32}] $low [expr {$sx + 32}] [expr {$low + 64}]
                ota_paint via1 [expr {$sx - 26}] [expr {$low + 6}] [expr {$sx + 26}] [expr {$low + 58}]
                lappend segments [list $sx $net $low]
            }
            set start $i
        }
    }

    # Gate tracks above. A track must pass over only stubs that end below it,
    # so the segments are sorted: any stub lying between a segment and its
    # trunk takes a lower track.
    set count [llength $segments]
    set order {}
    set placed {}
    while {[llength $order] < $count} {
        set found -1
        for {set i 0} {$i < $count && $found < 0} {incr i} {
            if {$i in $placed} continue
            lassign [lindex $segments $i] xi neti
            set ti [dict get $trunk $neti]
            set ready 1
            for {set j 0} {$j < $count} {incr j} {
                if {$j == $i || $j in $placed} continue
                set xj [lindex $segments $j 0]
                if {$xj > min($xi, $ti) - 100 && $xj < max($xi, $ti) + 100} {set ready 0}
            }
            if {$ready} {set found $i}
        }
        if {$found < 0} {error "ota_row: gate tracks cannot be ordered"}
        lappend order $found
        lappend placed $found
    }
    set index 0
    foreach i $order {
        lassign [lindex $segments $i] sx net low
        set tx [dict get $trunk $net]
        set ty [expr {$top + 60 + $index * 110 + 32}]
        ota_paint metal2 [expr {$sx - 32}] [expr {$low + 6}] [expr {$sx + 32}] [expr {$ty + 32}]
        ota_paint metal2 [expr {min($tx - 37, $sx - 32)}] [expr {$ty - 32}] [expr {max($tx + 37, $sx + 32)}] [expr {$ty + 32}]
        ota_via2 $tx $ty
        dict lappend taps $net $ty
        incr index
    }
    return [expr {$top + 60 + $index * 110}]
}

# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

# Slaves' cell: nine top-source units a side, each two drain columns, over
# two mirrored rows.
proc draw_ota {} {
    return [ota_draw ota {} 0 {} ota_top_sources]
}

proc ota_top_sources {y} {
    upvar 1 trunk trunk taps taps row_x row_x prefix prefix
    set drains [ota_interleave 9 foldp foldn]
    foreach row {1 2} {
        lassign [ota_unit_row $drains vbp] columns gates
        set y [ota_row [list [list xtop$row sky130_fd_pr__pfet_01v8 4.5 1 [llength $gates] $columns $gates vdd {}]] [expr {$y + 200}]]
        set drains [lreverse $drains]
    }
    return $y
}

# Body shared by the slaves' cell and the master's. Device cells take the
# prefix, if any, and every row but the top sources moves right by offset
# (internal units), so that the top-source rows drawn by top_sources from
# the left edge can be wider. Extra internal nets get trunks after the
# slaves' own.
proc ota_draw {cell prefix offset extra_internal top_sources} {
    load $cell -force
    snap internal

    # unit counts per side
    set tail_units        5
    set sink_fixed_units  2
    set sink_cmfb_units   4
    set cmfb_diode_units  1

    # trunks over the rows, ports first, then internal nets
    set ports    {vss vdd inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns cms}
    set internal [concat {srca srcb foldp foldn sinkp sinkn cmfb cmd1 cmd2 cmsrc} $extra_internal]
    set trunk [dict create vss [expr {$offset + 200}] vdd [expr {$offset + 900}]]
    set width [dict create vss 400 vdd 400]
    set x [expr {$offset + 1450}]
    foreach net [lrange $ports 2 end] {
        dict set trunk $net $x
        dict set width $net 100
        incr x 400
    }
    incr x 100
    foreach net $internal {
        dict set trunk $net $x
        dict set width $net 100
        incr x 200
    }
    set taps [dict create]
    set row_x [expr {$offset + 380}]

    # Input doublet and error amplifier pair. Nwell bars split one deep n-well
    # into isolated p-wells, one for each pair, with the bulk on the pair's
    # common source. The vss devices of the third row share the deep n-well
    # and tie their p-well to vss. The error amplifier pair is drawn as two
    # half-width fingers each, a b b a.
    set well_bottom 80
    set y [expr {$well_bottom + 206 + 60}]
    set doublet_a {ring foldp ring foldp ring foldp ring foldp ring foldn ring foldp ring foldp ring foldp ring foldp ring}
    set doublet_b {ring foldn ring foldn ring foldn ring foldn ring foldp ring foldn ring foldn ring foldn ring foldn ring}
    set gates_a   [concat [lrepeat 8 inn] {inp inp} [lrepeat 8 inn]]
    set gates_b   [concat [lrepeat 8 inp] {inn inn} [lrepeat 8 inp]]
    set top_a [ota_row [list [list xina sky130_fd_pr__nfet_01v8_lvt 6 2.5 18 $doublet_a $gates_a srca {}]] $y]
    set divider_a [expr {$top_a + 40}]
    set top_b [ota_row [list [list xinb sky130_fd_pr__nfet_01v8_lvt 6 2.5 18 $doublet_b $gates_b srcb {}]] [expr {$divider_a + 200}]]
    set divider_b [expr {$top_b + 40}]
    lassign [ota_unit_row [ota_interleave $sink_fixed_units sinkp sinkn] vbns] columns gates
    set top_c [ota_row [list \
        [list xsinkf  sky130_fd_pr__nfet_01v8     1.5 2   [llength $gates] $columns $gates vss {}] \
        [list xcmtail sky130_fd_pr__nfet_01v8     4   1   1 {cmsrc ring}               {vbcm}            vss   {}] \
        [list xncasp  sky130_fd_pr__nfet_01v8     4   0.5 2 {sinkp outp sinkp}         {vbnc vbnc}       vss   {}] \
        [list xncasn  sky130_fd_pr__nfet_01v8     4   0.5 2 {sinkn outn sinkn}         {vbnc vbnc}       vss   {}] \
        [list xcm     sky130_fd_pr__nfet_01v8_lvt 2   0.5 4 {cmd1 ring cmd2 ring cmd1} {cms vcm vcm cms} cmsrc {} 700]] \
        [expr {$divider_b + 200}]]
    set well_top [expr {$top_c + 206 + 60}]
    select cell ${prefix}xcm
    set split_x [expr {[lindex [box values] 0] - 350}]

    select top cell
    set right [lindex [box values] 2]
    set well_left [expr {$row_x - 300}]
    set well_right [expr {$right + 300}]
    box $well_left $well_bottom $well_right $well_top
    sky130::deep_nwell_draw
    foreach divider [list $divider_a $divider_b] {
        ota_paint nwell $well_left $divider $well_right [expr {$divider + 200}]
    }
    ota_paint nwell [expr {$split_x - 100}] $divider_b [expr {$split_x + 100}] $well_top

    # deep n-well ring to vdd
    set vx [expr {$well_left + 200}]
    ota_tap $vx [expr {$well_bottom - 6}]
    ota_paint metal2 [expr {[dict get $trunk vdd] - 37}] [expr {$well_bottom - 38}] $vx [expr {$well_bottom + 26}]
    ota_via2 [dict get $trunk vdd] [expr {$well_bottom - 6}]
    dict lappend taps vdd [expr {$well_bottom - 6}]

    # tails
    set y [expr {$well_top + 80 + 200}]
    lassign [ota_unit_row [ota_interleave $tail_units srca srcb] vctl] columns gates
    set y [ota_row [list [list xtail sky130_fd_pr__nfet_01v8 4 2 [llength $gates] $columns $gates vss {}]] $y]

    # sinks with cmfb units, and the cmfb diode in the middle
    set drains [ota_interleave $sink_cmfb_units sinkp sinkn]
    set half [expr {[llength $drains] / 2}]
    set drains [concat [lrange $drains 0 [expr {$half - 1}]] [lrepeat $cmfb_diode_units cmfb] [lrange $drains $half end]]
    lassign [ota_unit_row $drains cmfb] columns gates
    set y [ota_row [list [list xsinkc sky130_fd_pr__nfet_01v8 0.75 2 [llength $gates] $columns $gates vss {}]] [expr {$y + 100}]]

    # pmos cascodes and error amplifier loads
    set y [ota_row [list \
        [list xpcasp sky130_fd_pr__pfet_01v8_lvt 8 0.35 6 {foldp outp foldp outp foldp outp foldp} [lrepeat 6 vbpc] vdd {}] \
        [list xpcasn sky130_fd_pr__pfet_01v8_lvt 8 0.35 6 {foldn outn foldn outn foldn outn foldn} [lrepeat 6 vbpc] vdd {}] \
        [list xcml1  sky130_fd_pr__pfet_01v8_lvt 2 0.5  1 {cmd1 ring}                           {cmd1}             vdd {}] \
        [list xcmmir sky130_fd_pr__pfet_01v8_lvt 2 0.5  1 {cmfb ring}                           {cmd1}             vdd {}] \
        [list xcml2  sky130_fd_pr__pfet_01v8_lvt 2 0.5  1 {cmd2 ring}                           {cmd2}             vdd {}]] \
        [expr {$y + 200}]]

    # top sources
    set y [$top_sources $y]

    # trunks and pins
    set top [expr {$y + 400}]
    set pins [dict create]
    foreach net [concat $ports $internal] {
        set tx [dict get $trunk $net]
        set half [expr {[dict get $width $net] / 2}]
        set ys [lsort -integer [dict get $taps $net]]
        set high [expr {[lindex $ys end] + 50}]
        if {$net in $ports} {set high $top}
        ota_paint metal3 [expr {$tx - $half}] [expr {[lindex $ys 0] - 50}] [expr {$tx + $half}] $high
        if {$net in $ports} {
            box [expr {$tx - $half}] [expr {$top - 100}] [expr {$tx + $half}] $top
            label $net FreeSans 0.1um 0 0 0 c metal3
            port make
            dict set pins $net [expr {$tx * 0.005}]
        }
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [dict create width [expr {($x1 - $x0) * 0.005}] height [expr {($y1 - $y0) * 0.005}] pins $pins]
}
