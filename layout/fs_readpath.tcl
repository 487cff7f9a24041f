# FUSE COUNT
# layout/fs_readpath16.tcl sets 16 before it sources this script, for the sixteen-fuse build.
if {![info exists fuse_count]} {
    set fuse_count 8
}
set suffix [expr {$fuse_count == 8 ? "" : $fuse_count}]
set macro_name fs_readpath$suffix
set select_cell fs_fusesel$suffix

# FLOORPLAN (um)
# The core sits at the origin, the mirror north of it across a routing channel, and the select
# switches in the core's south-east corner under the ladder, their f pads on the east edge and their
# select pads on the south edge. The blocks use metal1 to metal3, so the joins run on metal4 over
# them and on metal3 tracks in the channel, and land on the blocks' metal3 pads with a via3.
# The sixteen switches are wider than the room under the ladder. Their west edge is put at
# select_room, 0.3 um into the equalizer's delay resistor's implant, where the block's outline
# margin holds only its vss pad on metal3, and their east edge stands 0.5 um past the core's. Any
# further east, en's riser from the dummy's gate pad would meet pt's drop from the mirror on metal4.
set channel      8.0          ;# core's north edge to the mirror's south edge
set track_first  25.0         ;# channel tracks, in core coordinates
set track_pitch  1.0
set track_width  0.5
set wire_width   0.4          ;# metal4 joins
set east_margin  1.4          ;# pins' reach past the core's east edge
set strap_width  1.0          ;# metal4 supply straps over the core's west trunks
set strap_pitch  4.0          ;# via3 spacing along a strap
set dd_offset    1.1          ;# dd's via3, east of its pad's centre, clear of en's wire
set dg_offset    -0.3         ;# en's via3 on the dummy's gate pad
set select_room  33.3         ;# select switches' westmost edge, by the equalizer's delay resistor

# SETUP
source [file join [file dirname [info script]] draw.tcl]
begin_cell $macro_name


# LEAVES
# Each leaf is read from its own folder, as its script wrote it, so that LVS of the macro sees the
# same devices as the leaf's own configuration.
proc leaf_pads {cell} {
    set file [file normalize ../$cell/$cell.mag]
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {magscale 1 2} $text]} {
        error "$file is not at the scale this script reads (magscale 1 2)"
    }
    set pads [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^[rf]label \S+ (?:s=\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $text] {
        dict set pads $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    return $pads
}

# Places a leaf with its origin at the macro's and returns its outline in the macro's coordinates
proc place {instance cell} {
    global leaf
    addpath [file normalize ../$cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $instance
    set leaf($instance,x) 0
    set leaf($instance,y) 0
    set leaf($instance,pads) [leaf_pads $cell]
    return [outline $instance]
}

# Moves a placed leaf so that its outline's lower-left corner is at west, south
proc move_leaf {instance west south} {
    global leaf
    lassign [outline $instance] x1 y1
    select cell $instance
    move to [um $west] [um $south]
    select clear
    set leaf($instance,x) [expr {$leaf($instance,x) + $west - $x1}]
    set leaf($instance,y) [expr {$leaf($instance,y) + $south - $y1}]
    return [outline $instance]
}

proc outline {instance} {
    select cell $instance
    set corners {}
    foreach value [box values] {
        lappend corners [expr {$value / 200.0}]
    }
    select clear
    return $corners
}

# A leaf's pad centre in the macro's coordinates
proc at {instance port} {
    global leaf
    if {![dict exists $leaf($instance,pads) $port]} {
        error "$instance has no labelled port $port"
    }
    lassign [dict get $leaf($instance,pads) $port] x y
    list [expr {$x + $leaf($instance,x)}] [expr {$y + $leaf($instance,y)}]
}


# JOINS
# A metal4 wire from one point to another, straight or with one bend at the second point's x
proc metal4 {from to} {
    global wire_width
    lassign $from x1 y1
    lassign $to x2 y2
    set half [expr {$wire_width / 2.0}]
    if {$y1 != $y2} {
        vwire metal4 $x1 [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $wire_width
    }
    if {$x1 != $x2} {
        hwire metal4 $y2 [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $wire_width
    }
}

# A pad's via3 and a metal4 wire from it to a channel track
proc drop {point track_y} {
    lassign $point x y
    via3 $x $y
    via3 $x $track_y
    metal4 $point [list $x $track_y]
}

proc track {y x1 x2} {
    global track_width
    hwire metal3 $y [expr {min($x1, $x2) - 0.3}] [expr {max($x1, $x2) + 0.3}] $track_width
}

# PORT KINDS FOR THE LEF
set port_kind {
    vdd {power inout}  vss {ground inout}  bl {analog inout}  iref {analog input}
    q {signal output}  qb {signal output}
}

proc port_kind {name} {
    global port_kind
    if {[dict exists $port_kind $name]} {
        lassign [dict get $port_kind $name] use class
    } elseif {[string match f* $name]} {
        lassign {analog inout} use class
    } else {
        lassign {signal input} use class
    }
    port use $use
    port class $class
}

# A port of the macro: a labelled patch of the wire's layer at the outline
proc edge_pin {name layer x y} {
    pin $name $layer $x $y
    port_kind $name
}

# A supply strap's port is labelled over the strap's whole length, because Magic's LEF takes a pin's
# metal only up to its first via.
proc strap_pin {name x y1 y2 width} {
    set half [expr {$width / 2.0}]
    box values [um [expr {$x - $half}]] [um $y1] [um [expr {$x + $half}]] [um $y2]
    label $name c metal4
    port make
    port_kind $name
}


# MACRO
proc draw_readpath {} {
    global channel track_first track_pitch track_width wire_width east_margin strap_width strap_pitch
    global dd_offset dg_offset select_room fuse_count select_cell

    # PLACEMENT
    set core [place xcore fs_core]
    lassign $core core_west core_south core_east core_north
    place xmirror fs_mirror
    set mirror [move_leaf xmirror $core_west [expr {$core_north + $channel}]]
    lassign [place xselect $select_cell] select_west - select_east
    set select_x [expr {max($core_east - ($select_east - $select_west), $select_room)}]
    set select [move_leaf xselect $select_x $core_south]
    set east [expr {max($core_east, [lindex $select 2], [lindex $mirror 2]) + $east_margin}]
    set south [expr {min($core_south, [lindex $select 1])}]

    # CHANNEL TRACKS
    foreach net {bl pc pt ilad iref en} {
        set track_y($net) [expr {$track_first + [llength [array names track_y]] * $track_pitch}]
    }

    # bl: the mirror's fuse output to the core's bitline and to the east edge
    set ifuse [at xmirror ifuse]
    set bl [at xcore bl]
    drop $ifuse $track_y(bl)
    drop $bl $track_y(bl)
    hwire metal3 $track_y(bl) [expr {[lindex $bl 0] - 0.3}] $east $track_width
    edge_pin bl metal3 [expr {$east - 0.3}] $track_y(bl)

    # pc and pt, the tail's gate, to the core's bias pads
    foreach net {pc pt} core_port {pc pb} {
        set from [at xmirror $net]
        set to [at xcore $core_port]
        drop $from $track_y($net)
        drop $to $track_y($net)
        track $track_y($net) [lindex $from 0] [lindex $to 0]
    }

    # ilad to the ladder's top
    set ilad [at xmirror ilad]
    set top [at xcore top]
    drop $ilad $track_y(ilad)
    drop $top $track_y(ilad)
    track $track_y(ilad) [lindex $ilad 0] [lindex $top 0]

    # iref to the east edge
    set iref [at xmirror iref]
    drop $iref $track_y(iref)
    hwire metal3 $track_y(iref) [expr {[lindex $iref 0] - 0.3}] $east $track_width
    edge_pin iref metal3 [expr {$east - 0.3}] $track_y(iref)

    # en from the dummy's gate pad, a pin on the south edge, up to the mirror
    lassign [at xselect dg] dg_x dg_y
    set en_x [expr {$dg_x + $dg_offset}]
    set en_mirror [at xmirror en]
    drop [list $en_x $dg_y] $track_y(en)
    drop $en_mirror $track_y(en)
    track $track_y(en) [lindex $en_mirror 0] $en_x
    edge_pin en metal3 $dg_x [expr {$south + 0.3}]

    # dd up to the ladder's bottom
    lassign [at xselect dd] dd_x dd_y
    set dd [list [expr {$dd_x + $dd_offset}] $dd_y]
    set bot [at xcore bot]
    via3 {*}$dd
    via3 {*}$bot
    metal4 $dd [list [lindex $dd 0] [lindex $bot 1]]
    metal4 [list [lindex $dd 0] [lindex $bot 1]] $bot

    # the switches' vss to the core's east vss trunk
    lassign [at xselect vss] vss_x vss_y
    lassign [at xcore vss] trunk_x -
    set trunk_x [expr {-$trunk_x}]
    hwire metal3 $vss_y $trunk_x $vss_x 2.0

    # PINS ON THE EAST EDGE
    for {set index 0} {$index < $fuse_count} {incr index} {
        lassign [at xselect f$index] x y
        hwire metal3 $y $x $east 0.6
        edge_pin f$index metal3 [expr {$east - 0.3}] $y
        lassign [at xselect s$index] x y
        edge_pin s$index metal3 $x [expr {$south + 0.3}]
    }

    # SEQUENCER PINS ON THE SOUTH EDGE
    foreach port {strobe q qb sn smb smi} {
        set from [at xcore $port]
        via3 {*}$from
        set to [list [lindex $from 0] [expr {$south + $wire_width / 2.0}]]
        metal4 $from $to
        edge_pin $port metal4 [lindex $from 0] [expr {$south + 0.3}]
    }

    # SUPPLY STRAPS
    # metal4 over the core's west trunks, from the south edge to the mirror's straps
    foreach net {vdd vss} {
        lassign [at xcore $net] trunk_x -
        lassign [at xmirror $net] - strap_y
        vwire metal4 $trunk_x $south [expr {$strap_y + 0.5}] $strap_width
        for {set y [expr {$core_south + 1.0}]} {$y < $core_north - 0.5} {set y [expr {$y + $strap_pitch}]} {
            via3 $trunk_x $y
        }
        via3 $trunk_x $strap_y
        strap_pin $net $trunk_x $south [expr {$strap_y + 0.5}] $strap_width
    }
}

draw_or_exit $macro_name draw_readpath

# WRITE
# The leaves are already on disk, so only the macro's own cell is saved; the GDS holds them all.
cellname delete (UNNAMED)
load $macro_name
save $macro_name
gds write ../$macro_name.gds
lef write ../$macro_name.lef -hide
quit -noprompt
