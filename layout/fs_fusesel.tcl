# DEVICE SIZES
# Model, total width, length and fingers, as in cells/fs_fusesel.spice
set size {
    fusesel.xselect {nfet_01v8 20 0.15 2}
    fusesel.xdummy  {nfet_01v8 10 0.15 1}
}

# SWITCH COUNT
# layout/fs_fusesel16.tcl sets 16 before it sources this script, for the sixteen-fuse build.
if {![info exists switch_count]} {
    set switch_count 8
}
set cell_name [expr {$switch_count == 8 ? "fs_fusesel" : "fs_fusesel$switch_count"}]

# FLOORPLAN (um)
# Fingers from west to east: the first half of the switches, the dummy at x = 0, then the second
# half (s0 to s3 and s4 to s7, or s0 to s7 and s8 to s15). The two fuses of a pair, f[i] and
# f[i + 8], thus have their switches in opposite halves. Each finger is a diffusion of its own, so
# that a switch finger and the dummy carry 100 uA through the same source and drain contacts (a
# shared drain column would carry both of a switch's fingers).
set finger_pitch 1.1
set ring_margin  0.5         ;# guard ring beyond where the generator would put a finger's own
set edge_margin  1.0         ;# guard ring to the block's outline
set pad_size     1.2         ;# metal3 pads at the outline
set source_low   -4.85       ;# source vias in the lower half of each finger
set source_high  -0.3
set drain_low    0.3         ;# drain vias in the upper half
set drain_high   4.85
set track_squares 12         ;# f tracks are widened to about this many squares of metal3
set track_space  0.4

# SETUP
source [file join [file dirname [info script]] draw.tcl]
begin_cell $cell_name


# PADS
# A labelled metal3 rectangle at the outline, for a via3 from the macro
proc edge_pad {name x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal3
    port make
}

# Metal1 to metal3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}


# FINGERS
# Switches and the dummy from west to east
proc row_order {} {
    global switch_count
    set order {}
    for {set switch 0} {$switch < $switch_count} {incr switch} {
        if {$switch == $switch_count / 2} {
            lappend order dummy
        }
        lappend order $switch
    }
    return $order
}

# Slot k holds {instance net side}, side -1 for the source column west of the gate, 1 for east.
proc finger_slots {} {
    set slots {}
    foreach switch [row_order] {
        if {$switch eq "dummy"} {
            lappend slots [list xdummy dummy -1]
            continue
        }
        lappend slots [list xselect${switch}_a $switch -1]
        lappend slots [list xselect${switch}_b $switch 1]
    }
    return $slots
}

proc draw_fingers {} {
    global finger_pitch source_low source_high drain_low drain_high fusesel

    set slots [finger_slots]
    set count [llength $slots]
    set centre [expr {($count - 1) / 2.0}]
    lassign [sizes fusesel.xselect] switch_w switch_l switch_nf
    lassign [sizes fusesel.xdummy] dummy_w dummy_l dummy_nf
    set w [expr {$switch_w / double($switch_nf)}]
    if {$dummy_nf != 1 || $dummy_w != $w || $dummy_l != $switch_l} {
        error "the dummy is drawn as one finger of a select switch"
    }
    if {$switch_nf != 2} {
        error "each select switch is drawn as two one-finger devices"
    }
    set l $switch_l
    set type [model fusesel.xselect]
    set offset [pad_offset $w $type]
    set half [pad_half $l]

    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $slots $k] instance net side
        set x [expr {($k - $centre) * $finger_pitch}]
        device $instance $type $x 0 w [format %g $w] l $l nf 1 guard 0
        set source_x [expr {$x + $side * [pitch $l] / 2.0}]
        set drain_x [expr {$x - $side * [pitch $l] / 2.0}]

        # source straight up to the vss plate, drain up to its own strap
        via1_area [expr {$source_x - 0.13}] $source_low [expr {$source_x + 0.13}] $source_high
        via2_area [expr {$source_x - 0.14}] $source_low [expr {$source_x + 0.14}] $source_high
        via1_area [expr {$drain_x - 0.13}] $drain_low [expr {$drain_x + 0.13}] $drain_high

        # The unused north gate contact is under metal1's minimum area, so it is extended away
        # from the device.
        set far [expr {$offset + 0.115}]
        rect metal1 [expr {$x - $half}] [expr {$offset - 0.115}] [expr {$x + $half}] [expr {$far + 0.3}]

        lappend fusesel(x,$net) $x
        lappend fusesel(drain,$net) $drain_x
        lappend fusesel(source) $source_x
    }
    set fusesel(last) [expr {$centre * $finger_pitch}]
    set fusesel(gate_y) [expr {-$offset}]
    set fusesel(gate_half) $half
    set fusesel(head) [expr {$offset + 0.165}]
    set fusesel(guard) [guard_half $w $l 1 $type]
}


# GUARD RING, SOURCE PLATE AND VSS
# Every source stack lands on one metal3 plate over the lower half of the row, and the plate runs
# west to the vss pad. The ring joins the plate at its west side only, so no source current flows
# in the ring.
proc draw_return {} {
    global ring_margin edge_margin source_low source_high fusesel

    lassign $fusesel(guard) guard_x guard_y
    set ring_x [expr {$fusesel(last) + $guard_x + $ring_margin}]
    set ring_y [expr {$guard_y + $ring_margin}]
    ring 0 0 [expr {2 * $ring_x}] [expr {2 * $ring_y}] p {l}
    set fusesel(ring_x) $ring_x
    set fusesel(ring_y) $ring_y
    set fusesel(west) [expr {-$ring_x - $edge_margin}]
    set fusesel(east) [expr {$ring_x + $edge_margin}]

    set east_source [tcl::mathfunc::max {*}$fusesel(source)]
    set plate_low [expr {$source_low - 0.05}]
    set plate_high [expr {$source_high + 0.05}]
    rect metal2 [expr {-$ring_x - 0.18}] $plate_low [expr {$east_source + 0.18}] $plate_high
    rect metal3 $fusesel(west) $plate_low [expr {$east_source + 0.19}] $plate_high
    via1_area [expr {-$ring_x - 0.13}] $source_low [expr {-$ring_x + 0.13}] $source_high
    via2_area [expr {-$ring_x - 0.14}] $source_low [expr {-$ring_x + 0.14}] $source_high
    edge_pad vss $fusesel(west) $plate_low [expr {$fusesel(west) + 1.0}] $plate_high
}


# DRAINS
# The f lines leave on metal3 tracks north of the ring, the last switch's nearest, so that each riser
# meets its own track before any track that passes over it. dd leaves on a metal2 strap under the
# tracks.
proc draw_drains {} {
    global drain_low drain_high pad_size track_squares track_space switch_count fusesel

    set track_y [expr {$fusesel(ring_y) + 0.9}]
    for {set switch [expr {$switch_count - 1}]} {$switch >= 0} {incr switch -1} {
        lassign $fusesel(x,$switch) west_x east_x
        lassign [lsort -real $fusesel(drain,$switch)] west_drain east_drain
        rect metal2 [expr {$west_drain - 0.18}] [expr {$drain_low - 0.05}] \
            [expr {$east_drain + 0.18}] [expr {$drain_high + 0.05}]
        foreach x [list $west_drain $east_drain] {
            via2_area [expr {$x - 0.14}] $drain_low [expr {$x + 0.14}] $drain_high
        }

        set riser_west [expr {$west_x - 0.35}]
        set riser_east [expr {$east_x + 0.35}]
        set length [expr {$fusesel(east) - $riser_west}]
        set width [expr {max($pad_size, round($length / $track_squares / 0.01) * 0.01)}]
        set track_top [expr {$track_y + $width}]
        rect metal3 $riser_west [expr {$drain_low - 0.05}] $riser_east $track_top
        rect metal3 $riser_west $track_y $fusesel(east) $track_top
        edge_pad f$switch [expr {$fusesel(east) - $pad_size}] $track_y $fusesel(east) $track_top
        set track_y [expr {$track_top + $track_space}]
    }

    # dd strap, narrow between the neighbouring drain straps and wide above the fingers
    set x [lindex $fusesel(x,dummy) 0]
    set pad_low [expr {$track_y - $track_space + 0.5}]
    set pad_high [expr {$pad_low + $pad_size}]
    rect metal2 [expr {$x - 0.85}] [expr {$drain_low - 0.05}] [expr {$x + 0.85}] [expr {$fusesel(head) + 0.6}]
    rect metal2 [expr {$x - 1.5}] [expr {$fusesel(head) + 0.2}] [expr {$x + 1.5}] $pad_high
    via2_area [expr {$x - 1.1}] [expr {$pad_low + 0.15}] [expr {$x + 1.1}] [expr {$pad_high - 0.15}]
    edge_pad dd [expr {$x - 1.5}] $pad_low [expr {$x + 1.5}] $pad_high
}


# GATES
# Each switch's two gate contacts are strapped at the south end of its fingers and leave south on
# metal1, across the ring's local interconnect, to a pad at the outline.
proc draw_gates {} {
    global pad_size fusesel

    set gate_y $fusesel(gate_y)
    set half $fusesel(gate_half)
    set pad_high [expr {-$fusesel(ring_y) - 0.6}]
    set pad_low [expr {$pad_high - $pad_size}]
    set pad_y [expr {($pad_low + $pad_high) / 2.0}]
    foreach net [row_order] {
        set xs $fusesel(x,$net)
        set west_x [lindex $xs 0]
        set east_x [lindex $xs end]
        set x [expr {($west_x + $east_x) / 2.0}]
        rect metal1 [expr {$west_x - $half}] [expr {$gate_y - 0.115}] [expr {$east_x + $half}] [expr {$gate_y + 0.115}]
        vwire metal1 $x $gate_y $pad_y 0.3
        stack $x $pad_y
        set name [expr {$net eq "dummy" ? "dg" : "s$net"}]
        edge_pad $name [expr {$x - $pad_size / 2.0}] $pad_low [expr {$x + $pad_size / 2.0}] $pad_high
    }
}


# DRAW
proc draw_fusesel {} {
    draw_fingers
    draw_return
    draw_drains
    draw_gates
}

draw_or_exit $cell_name draw_fusesel
write_cell $cell_name
quit -noprompt
