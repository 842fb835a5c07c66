# ------------------------------------------------------------------------------
# erramp.tcl  two-stage Miller error amplifier
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/erramp.tcl, run from the project's root; writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out

source $root/layout/ota.tcl
source $root/layout/blocks.tcl

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_erramp {} {
    load erramp -force
    snap internal
    select top cell
    select area
    delete
    select clear

    # trunks: ports 2 um apart at the top edge, internal nets closer
    set ports    {inp inn out vbea pd pdb vdd vss}
    set internal {src diode first}
    set trunk [dict create vss 200 vdd 1000]
    set width [dict create vss 400 vdd 400]
    set x 1700
    foreach net {inp inn out vbea pd pdb} {
        dict set trunk $net $x
        dict set width $net 100
        incr x 500
    }
    foreach net $internal {
        dict set trunk $net $x
        dict set width $net 100
        incr x 200
    }
    set taps [dict create]
    set row_x 380

    # Lines below the rows to the nulling resistor and the Miller capacitor
    set first_line 100
    set out_line   250
    dict lappend taps first $first_line
    dict lappend taps out   $out_line

    # Bias copies, tail and sink side by side on one source column, with a
    # dummy at each end tied to its own drain net
    set y [ota_row [list \
        [list xcopies sky130_fd_pr__nfet_01v8 2 2    4 {src src ring out out} {src vbea vbea out} vss {}] \
        [list xoffout sky130_fd_pr__nfet_01v8 1 0.15 1 {out ring}             {pd}                vss {}]] 450]

    # Input pair with its dump devices, a b b a in units of two fingers. The
    # pair's own units sit in the middle, so that pair and dump devices each
    # share one centroid between the sides.
    set order {a b b a a b b a a b b a a b b a}
    set drains {}
    foreach side $order position [lsearch -all $order *] {
        if {$side eq "a"} {
            lappend drains [expr {$position in {7 8} ? "diode" : "vdd"}]
        } else {
            lappend drains [expr {$position in {6 9} ? "first" : "vdd"}]
        }
    }
    set columns {src src}
    set gates {src}
    foreach side $order drain $drains {
        lappend columns $drain src
        set gate [expr {$side eq "a" ? "inn" : "inp"}]
        lappend gates $gate $gate
    }
    lappend columns src
    lappend gates src
    set y [ota_row [list [list xpair sky130_fd_pr__nfet_01v8_lvt 5 1 [llength $gates] $columns $gates vss {}]] \
        [expr {$y + 200}]]

    # Mirror loads cross-coupled over two rows, one finger each a row. The
    # 1.75 um fingers sit a little lower in Vt than the schematic's single
    # 3.5 um one, which takes about 0.15 mV off the systematic offset.
    set y [ota_row [list [list xloada sky130_fd_pr__pfet_01v8_lvt 1.75 3.5 4 \
        {diode diode ring first first} {diode diode diode first} vdd {}]] [expr {$y + 300}]]
    set y [ota_row [list [list xloadb sky130_fd_pr__pfet_01v8_lvt 1.75 3.5 4 \
        {first first ring diode diode} {first diode diode diode} vdd {}]] [expr {$y + 200}]]

    # Output drive and the power-down pull-up of its gate
    set y [ota_row [list \
        [list xdrive  sky130_fd_pr__pfet_01v8_lvt 10 2    6 {ring ring out ring out ring ring} {ring first first first first ring} vdd {}] \
        [list xoffdrv sky130_fd_pr__pfet_01v8     1  0.15 1 {first ring}                       {pdb}                             vdd {}]] \
        [expr {$y + 200}]]
    set top [expr {$y + 400}]

    # ------------------------------------------------------------------
    # Nulling resistor and Miller capacitor, right of the rows
    # ------------------------------------------------------------------

    select top cell
    set rows_right [lindex [box values] 2]
    select clear

    # Resistor upright, first at its lower head and zero at its upper one
    set resistor_x [expr {$rows_right + 500}]
    set resistor_bottom 300
    set resistor [blocks_place_resistor xnull sky130_fd_pr__res_high_po_0p69 0.69 48 $resistor_x $resistor_bottom]
    lassign [dict get $resistor heads] low_head high_head

    ota_paint metal1 [expr {$resistor_x - 59}] [expr {$first_line - 32}] [expr {$resistor_x + 59}] $low_head
    ota_via1 $resistor_x $first_line
    ota_paint metal2 [expr {[dict get $trunk first] - 37}] [expr {$first_line - 32}] [expr {$resistor_x + 32}] [expr {$first_line + 32}]
    ota_via2 [dict get $trunk first] $first_line

    # Capacitor: metal3 bottom plate (out) to the out line, metal4 top plate
    # (zero) over a short tab to the resistor's upper head
    set via_x [expr {$resistor_x + 300}]
    set via_y $high_head
    ota_paint metal1 [expr {$resistor_x - 59}] [expr {$via_y - 32}] [expr {$via_x + 32}] [expr {$via_y + 32}]
    ota_via1 $via_x $via_y
    ota_paint metal2 [expr {$via_x - 32}] [expr {$via_y - 32}] [expr {$via_x + 32}] [expr {$via_y + 152}]
    ota_via2 $via_x [expr {$via_y + 120}]
    ota_paint metal3 [expr {$via_x - 40}] [expr {$via_y + 80}] [expr {$via_x + 40}] [expr {$via_y + 280}]
    box [expr {$via_x - 40}] [expr {$via_y + 200}] [expr {$via_x + 40}] [expr {$via_y + 280}]
    sky130::via3_draw

    # The via's metal3 must stay 1.34 um from the bottom plate (capm.11)
    set plate_left [expr {$via_x + 360}]
    set capacitor [blocks_place_mim xmiller 55 55 $plate_left [expr {$via_y + 240 - 4000}]]
    lassign [dict get $capacitor bbox] cap_x0 cap_y0 cap_x1 cap_y1
    ota_paint metal4 [expr {$via_x - 40}] [expr {$via_y + 180}] [expr {$plate_left + 400}] [expr {$via_y + 300}]

    set out_x [expr {$plate_left + 1000}]
    ota_paint metal3 [expr {$out_x - 40}] [expr {$out_line - 33}] [expr {$out_x + 40}] [expr {$cap_y0 + 100}]
    ota_via2 $out_x $out_line
    ota_paint metal2 [expr {[dict get $trunk out] - 37}] [expr {$out_line - 32}] [expr {$out_x + 37}] [expr {$out_line + 32}]
    ota_via2 [dict get $trunk out] $out_line
    set top [expr {max($top, $cap_y1 + 200)}]

    # ------------------------------------------------------------------
    # Trunks and ports
    # ------------------------------------------------------------------

    blocks_trunks $trunk $width $taps $ports $internal $top
    blocks_name_devices erramp
}

draw_erramp
blocks_finish erramp $out
