# ------------------------------------------------------------------------------
# ota_master.tcl  master transconductor with stacked top sources
# ------------------------------------------------------------------------------

set layout_dir [file dirname [info script]]
source [file join $layout_dir drawing.tcl]
source [file join $layout_dir ota.tcl]
source [file join $layout_dir sense.tcl]

# ------------------------------------------------------------------------------
# Stacked top sources
# ------------------------------------------------------------------------------

# Each side's stack (lower device vdd to foldXm, upper device foldXm to foldX)
# shares diffusion in groups of four fingers: vdd, foldXm, foldX, foldXm, vdd.
# With 75 fingers a device, each side has 37 groups and one half group that
# ends the diffusion on foldX, the only end without a dummy. Row 1 holds 19 p
# and 18 n groups in a palindrome of a b b a halves, with the p half group at
# its left end, and row 2 is row 1 turned end for end with the sides swapped,
# so the two sides share one centroid.
proc ota_master_top_columns {} {
    set half   [ota_interleave 9 p n]
    set groups [concat $half p [lreverse $half]]
    set columns {foldp foldpm ring}
    set gates   {vbp vbp}
    foreach side $groups {
        lappend columns fold${side}m fold$side fold${side}m ring
        lappend gates vbp vbp vbp vbp
    }
    lappend columns ring
    lappend gates ring
    return [list $columns $gates]
}

# The middle nodes ride on metal2 straps across the diffusion, so each row
# keeps the slaves' two drain tracks and its height.
proc ota_master_top_sources {y} {
    upvar 1 trunk trunk taps taps prefix prefix
    set row_x 0
    lassign [ota_master_top_columns] columns gates
    foreach row {1 2} {
        set y [ota_row [list [list xtop$row sky130_fd_pr__pfet_01v8 4.5 1 [llength $gates] $columns $gates vdd {}]] \
            [expr {$y + 200}] {foldpm foldnm}]
        set columns [string map {foldp foldn foldn foldp} [lreverse $columns]]
        set gates   [lreverse $gates]
    }
    return $y
}

# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

# The rows below the top sources sit as in the slaves' cell, moved right so
# that the wide top-source rows start at the left edge and end where the
# slaves' do. The sense network, whose own cell is taller than the slaves'
# transconductor, lies on its side under the top-source rows with its pins
# facing the trunks, and each pin reaches its trunk on metal4.
proc draw_ota_master {} {
    set pitch [expr {200 + 58}]
    set slave_fingers [llength [lindex [ota_unit_row [ota_interleave 9 foldp foldn] vbp] 1]]
    set master_fingers [llength [lindex [ota_master_top_columns] 1]]
    set offset [expr {($master_fingers - $slave_fingers) * $pitch - 380}]
    set cell [ota_draw ota_master ota_master_ $offset {foldpm foldnm} ota_master_top_sources]
    set sense [draw_sense ota_master_sense ota_master_]
    load ota_master

    # sense network, turned clockwise
    set pins [dict get $cell pins]
    select cell ota_master_xtop1
    set rows_bottom [expr {[lindex [box values] 1] / 200.0 - 2.4}]
    set right  [expr {[dict get $pins vss] - 5.0}]
    set left   [expr {$right - [dict get $sense height]}]
    set bottom [expr {$rows_bottom - [dict get $sense width]}]
    place ota_master_sense xsense $left $bottom
    select cell xsense
    clockwise 90
    select clear

    foreach net {outp outn cms vss} {
        set y [expr {$bottom + [dict get $sense width] - [dict get $sense pins $net]}]
        set half [expr {$net eq "vss" ? 0.5 : 0.3}]
        set trunk_x [dict get $pins $net]
        via3_at [expr {$right - 0.4}] $y
        rect metal4 [expr {$right - 0.7}] [expr {$y - $half}] [expr {$trunk_x + 0.3}] [expr {$y + $half}]
        via3_at $trunk_x $y
    }
    return $cell
}
