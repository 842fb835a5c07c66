# ------------------------------------------------------------------------------
# puktunedfilter.tcl  the macro: core and tuning blocks in one cell
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/puktunedfilter.tcl, run from the project's root after the blocks'
#       own scripts; reads and writes build/layout/.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout

source $root/layout/drawing.tcl

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

set blocks {core master erramp bias}
foreach block $blocks {
    if {![file exists $out/$block.gds]} {
        error "no layout of $block: draw the blocks first"
    }
    gds read $out/$block.gds
}

# Port name -> {x y} of each port label's centre in the block's own um, and
# the block's bounding box.
proc block_ports {cell} {
    load $cell
    select top cell
    set bbox [lmap value [box values] {expr {$value / 200.0}}]
    set ports {}
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set ports $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        set index [port $index next]
    }
    select clear
    return [list $bbox $ports]
}

# the error amplifier's ports by the macro's nets; every other block's ports
# are named as the nets they meet
set renamed(erramp) {inp mn inn mp out vctl}
foreach block $blocks {
    lassign [block_ports $block] bbox($block) named
    set ports($block) {}
    dict for {port position} $named {
        if {[info exists renamed($block)] && [dict exists $renamed($block) $port]} {
            set port [dict get $renamed($block) $port]
        }
        dict set ports($block) $port $position
    }
}

load puktunedfilter -force
snap internal

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The core sits at its own origin. The master goes at the left end of the
# core's transconductor row, level with it, so that its transconductor takes
# the slaves' gradients; the error amplifier and the bias go above the channel,
# upside down, so that their ports face it.
set gap         4.0
set stub_half   0.25
set power_half  1.0
set track_width 0.6
set track_pitch 1.6
set power_width 3.0

# the master's deep n-well must stay 6.3 um from the core's first doublet's
set master_gap  9.0

place core xcore 0 0
lassign $bbox(core) core_x1 core_y1 core_x2 core_y2
lassign $bbox(master) master_x1 master_y1 master_x2 master_y2
set master_x [expr {-$master_gap - $master_x2}]
set master_y [expr {$core_y1 - $master_y1}]
place master xmaster $master_x $master_y

# core ports on the left edge: their tracks continue to the left
set core_nets {}
dict for {net position} $ports(core) {
    dict set core_track $net [lindex $position 1]
    lappend core_nets $net
}
set top_track [tcl::mathfunc::max {*}[dict values $core_track]]

# tracks of the nets that the core does not carry, above its own
set extra_nets {mp mn vbea pd pdb refp refn ibias t0 t1 t2 t3 t4}
set track_y $core_track
set y [expr {$top_track + 3.0 + $track_pitch}]
foreach net $extra_nets {
    dict set track_y $net $y
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y + 3.0}]

proc track_half {net} {
    global track_width power_width
    return [expr {($net in {vdd vss} ? $power_width : $track_width) / 2.0}]
}

proc stub_width_half {net} {
    global stub_half power_half
    return [expr {$net in {vdd vss} ? $power_half : $stub_half}]
}

# Stubs run on metal3 between a block's edge and its net's track:
# {net x y_low y_high}.
set stubs {}
proc add_stubs {block x y flipped} {
    global ports bbox track_y
    lassign $bbox($block) x1 y1 x2 y2
    set added {}
    dict for {net position} $ports($block) {
        lassign $position px py
        set sx [expr {$x + $px - $x1}]
        if {$flipped} {
            set edge [expr {$y}]
        } else {
            set edge [expr {$y + $y2 - $y1}]
        }
        set ty [dict get $track_y $net]
        lappend added [list $net $sx [expr {min($edge, $ty)}] [expr {max($edge, $ty)}]]
    }
    return $added
}

proc clashes {new} {
    global stubs
    foreach stub $new {
        lassign $stub net x low high
        foreach other $stubs {
            lassign $other other_net other_x other_low other_high
            if {$net eq $other_net} continue
            if {$other_low > $high + 0.5 || $other_high < $low - 0.5} continue
            if {abs($x - $other_x) < [stub_width_half $net] + [stub_width_half $other_net] + 0.5} {
                return 1
            }
        }
    }
    return 0
}

set stubs [add_stubs master [expr {$master_x + $master_x1}] [expr {$master_y + $master_y1}] 0]

# The upper blocks sit left to right from the master's left end, each moved
# on until its stubs clear every other stub.
set upper_y [expr {$channel_top + 2.0}]
set x [expr {$master_x + $master_x1}]
foreach block {bias erramp} {
    lassign $bbox($block) x1 y1 x2 y2
    set found 0
    for {set step 0} {$step < 2000} {incr step} {
        set trial [add_stubs $block $x $upper_y 1]
        if {![clashes $trial]} {
            set found 1
            break
        }
        set x [expr {$x + 0.25}]
    }
    if {!$found} {
        error "no place for the stubs of $block"
    }
    place $block x$block [expr {$x - $x1}] [expr {$upper_y - $y1}]
    select cell x$block
    upsidedown
    select clear
    set stubs [concat $stubs $trial]
    set x [expr {$x + ($x2 - $x1) + $gap}]
}
if {$x - $gap > $core_x1} {
    error "the upper blocks reach over the core"
}

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

set extent {}
foreach stub $stubs {
    lassign $stub net sx low high
    set ty [dict get $track_y $net]
    set half [stub_width_half $net]
    set track [track_half $net]
    rect metal3 [expr {$sx - $half}] [expr {min($low, $ty - $track)}] \
                [expr {$sx + $half}] [expr {max($high, $ty + $track)}]
    set vias [expr {$net in {vdd vss} ? 3 : 1}]
    for {set index 0} {$index < $vias} {incr index} {
        via3_at [expr {$sx + ($index - ($vias - 1) / 2.0) * 0.7}] $ty
    }
    dict lappend extent $net $sx
}

# Macro ports in the schematic's order, every one at the left edge on its
# track's metal4.
set macro_ports {vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5}
set left [expr {$master_x + $master_x1}]
dict for {net places} $extent {
    set left [expr {min($left, [tcl::mathfunc::min {*}$places])}]
}
set left [expr {$left - 2.0}]

foreach net [dict keys $track_y] {
    set ty [dict get $track_y $net]
    set half [track_half $net]
    set places [expr {[dict exists $extent $net] ? [dict get $extent $net] : {}}]
    if {$net in $core_nets} {
        lappend places [expr {$core_x1 - 1.5}]
    }
    if {[llength $places] == 0} {
        error "net $net reaches no block"
    }
    set low  [expr {[tcl::mathfunc::min {*}$places] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}$places] + 1.0}]
    if {$net in $core_nets} {
        # onto the core's own pin piece, which is its left edge's first um
        set high [expr {$core_x1 + 1.0}]
    }
    if {$net in $macro_ports} {
        set low $left
    }
    rect metal4 $low [expr {$ty - $half}] $high [expr {$ty + $half}]
    if {$net in $macro_ports} {
        pin_label $net metal4 $left [expr {$ty - $half}] [expr {$left + 1.0}] [expr {$ty + $half}] \
            [expr {[lsearch $macro_ports $net] + 1}]
    }
}
foreach net $macro_ports {
    if {![dict exists $track_y $net]} {
        error "macro port $net has no track"
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# the macro's lower left corner to the origin, for its abstract
select top cell
lassign [box values] x1 y1 x2 y2
select area
move w [expr {$x1}]i
move s [expr {$y1}]i
select clear
puts [format "puktunedfilter size: %.1f um x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
cd $out
gds write puktunedfilter.gds
lef write puktunedfilter -hide
quit -noprompt
