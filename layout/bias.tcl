# ------------------------------------------------------------------------------
# bias.tcl  transconductor biases and error-amplifier reference
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/bias.tcl, run from the project's root; writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out

source $root/layout/ota.tcl
source $root/layout/blocks.tcl

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_bias {} {
    load bias -force
    snap internal
    select top cell
    select area
    delete
    select clear

    # trunks: ports 2 um apart at the top edge, internal nets closer
    set ports    {ibias vctl vbp vbpc vbnc vbcm vbns vbea pd pdb vdd vss}
    set internal {eamir ncg pdx nsx cmx}
    set trunk [dict create vss 200 vdd 1000]
    set width [dict create vss 400 vdd 400]
    set x 1700
    foreach net [lrange $ports 0 end-2] {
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

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

    # 2/2 units: reference diode, error-amplifier sink and its diode, one
    # finger each as in the amplifier's copies, dummies tied to their drains
    set y [ota_row [list \
        [list xunits   $nfet 2 2 4 {ibias ibias ring eamir eamir} {ibias ibias ibias eamir} vss {}] \
        [list xeaunit  $nfet 2 2 3 {vbea vbea ring ring}          {vbea vbea ring}           vss {}]] 200]

    # 8/2 tail units of the replica and the two cascode-gate legs
    lassign [ota_unit_row {vbp vbpc ncg} vctl] columns gates
    set y [ota_row [list [list xtails $nfet 4 2 [llength $gates] $columns $gates vss {}]] [expr {$y + 200}]]

    # Sink-side diodes and the power-down pulls to vss. The short switches
    # are single fingers, because the generator staggers the gate contacts of
    # 0.15 um fingers, which the row's gate bars do not reach.
    set y [ota_row [list \
        [list xncdio  $nfet 0.7 2.5  1 {vbnc ring}       {vbnc}    vss {}] \
        [list xnsdio  $nfet 3   2    1 {vbns ring}       {vbns}    vss {}] \
        [list xcmdio  $nfet 4   1    1 {vbcm ring}       {vbcm}    vss {}] \
        [list xpdinvn $nfet 0.5 0.15 1 {pdb ring}        {pd}      vss {}] \
        [list xoffref $nfet 1   0.15 1 {ibias ring}      {pd}      vss {}] \
        [list xoffbnc $nfet 1   0.15 1 {vbnc ring}       {pd}      vss {}] \
        [list xoffbns $nfet 1   0.15 1 {vbns ring}       {pd}      vss {}] \
        [list xoffbcm $nfet 1   0.15 1 {vbcm ring}       {pd}      vss {}] \
        [list xoffbea $nfet 1   0.15 1 {vbea ring}       {pd}      vss {}]] [expr {$y + 200}]]

    # Mirror to vbea, weak diodes and the power-down pulls to vdd
    lassign [ota_unit_row {ncg vbnc} ncg] columns gates
    set y [ota_row [list \
        [list xeamir  $pfet     4   1    4 {eamir eamir ring vbea vbea} {eamir eamir eamir vbea} vdd {}] \
        [list xpcdio  $pfet_lvt 7   1    1 {vbpc ring}                  {vbpc}                   vdd {}] \
        [list xncmir  $pfet_lvt 10  1    [llength $gates] $columns $gates vdd {}] \
        [list xpdinvp $pfet     1   0.15 1 {pdb ring}                   {pd}                     vdd {}] \
        [list xoffmir $pfet     1   0.15 1 {eamir ring}                 {pdb}                    vdd {}] \
        [list xoffbp  $pfet     1   0.15 1 {vbp ring}                   {pdb}                    vdd {}] \
        [list xoffbpc $pfet     1   0.15 1 {vbpc ring}                  {pdb}                    vdd {}] \
        [list xoffncg $pfet     1   0.15 1 {ncg ring}                   {pdb}                    vdd {}]] [expr {$y + 300}]]

    # Cascodes of the three top-source copies
    set y [ota_row [list \
        [list xpdcas $pfet_lvt 6 0.35 2 {pdx vbp pdx}   {vbpc vbpc} vdd {}] \
        [list xnscas $pfet_lvt 6 0.35 2 {nsx vbns nsx}  {vbpc vbpc} vdd {}] \
        [list xcmcas $pfet_lvt 6 0.35 2 {cmx vbcm cmx}  {vbpc vbpc} vdd {}]] [expr {$y + 200}]]

    # 18/1 top-source units, two drain columns each, on one centroid
    lassign [ota_unit_row {pdx nsx cmx cmx nsx pdx} vbp] columns gates
    set y [ota_row [list [list xsources $pfet 4.5 1 [llength $gates] $columns $gates vdd {}]] [expr {$y + 200}]]
    set top [expr {$y + 400}]

    blocks_trunks $trunk $width $taps $ports $internal $top
    blocks_name_devices bias
}

draw_bias
blocks_finish bias $out
