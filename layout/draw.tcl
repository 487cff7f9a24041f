# Drawing helpers that the block scripts (fs_core, fs_mirror, fs_fusesel) and the macro's script
# (fs_readpath) source: rectangles, wires, vias, pins, generator devices and the kit's guard ring.
# Each script keeps its own floorplan and wiring; nothing here places or routes a block.
# Coordinates are in um. A block script calls begin_cell first and write_cell last.

# SHAPES
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# VIAS
# Both metals extend 0.05 um past the cut area on every side.
proc via1_area {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2_area {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}

# A via's centre is rounded to Magic's 5 nm grid, since a cut whose edges were rounded apart can
# come out too small and be dropped.
proc grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    via1_area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    via2_area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A port label needs a shape of its own in the top cell, so each gets a patch of its layer.
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# A port that a parent joins gets a metal3 pad, where the parent lands a via3 from metal4
proc pad {name x y} {
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin $name metal3 $x $y
}

# TABLE LOOKUPS
proc sizes {key} {
    global size
    return [lrange [dict get $size $key] 1 end]
}

proc model {key} {
    global size
    return sky130_fd_pr__[lindex [dict get $size $key] 0]
}

# gencell drops a device by its corner, so it is placed again by its origin, the centre of its fingers.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# A one-finger device of a pfet row over an nfet row (the latch, the mirror's en gating), placed at x.
# Returns the y of its gate contact that faces the other row. key is its entry in the size table.
proc row_device {instance key x row_y row} {
    lassign [sizes $key] w l nf
    set type [model $key]
    set wf [expr {$w / double($nf)}]
    device $instance $type $x $row_y w [format %g $wf] l $l nf 1 guard 0
    set offset [pad_offset $wf $type]
    set side [expr {$row eq "p" ? -1 : 1}]

    # The unused gate contact of a minimum-length device is under metal1's minimum area.
    set half [pad_half $l]
    set far [expr {$row_y - $side * $offset}]
    set beyond [expr {$far - $side * 0.3}]
    rect metal1 [expr {$x - $half}] [expr {$far - 0.115}] [expr {$x + $half}] [expr {$far + 0.115}]
    rect metal1 [expr {$x - $half}] $far [expr {$x + $half}] $beyond
    return [expr {$row_y + $side * $offset}]
}

# Rings round a pfet row over an nfet row of row devices: an n-tap ring and a p-tap ring from x1 - 1.9
# to x2 + 1.9, each strapped at both ends to its supply track. Returns the rings' west and east x.
proc row_rings {x1 x2 y_p ring_p y_n ring_n vdd_y vss_y} {
    set west [expr {$x1 - 1.9}]
    set east [expr {$x2 + 1.9}]
    set middle [expr {($west + $east) / 2.0}]
    ring $middle $y_p [expr {$east - $west}] [expr {2 * $ring_p}] n {l r}
    ring $middle $y_n [expr {$east - $west}] [expr {2 * $ring_n}] p {l r}
    foreach side [list $west $east] {
        vwire metal1 $side [expr {$y_p + $ring_p - 0.2}] $vdd_y 0.3
        via1 $side $vdd_y
        vwire metal1 $side [expr {$y_n - $ring_n + 0.2}] $vss_y 0.3
        via1 $side $vss_y
    }
    list $west $east
}

# Geometry of the kit's MOS generator, fingers sharing diffusion
proc pitch {l} { expr {$l + 0.29} }
proc column {x nf l k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc gate {x nf l j} { expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)} }
proc pad_offset {w type} {
    expr {$w / 2.0 + ([string match *pfet* $type] ? 0.32 : 0.275)}
}
proc pad_half {l} { expr {max($l / 2.0 - 0.08, 0.085) + 0.06} }

# Half sizes of the generator's own guard ring, to the contact centres
proc guard_half {w l nf type} {
    set fw [expr {$l + 0.58}]
    set corex [expr {($nf - 1) * ($l + 0.29) + $fw}]
    set fh [expr {2.0 * ([pad_offset $w $type] + 0.165)}]
    list [expr {($corex + 0.85) / 2.0}] [expr {($fh + 0.69) / 2.0}]
}

# Kit guard ring around x, y (kind n for well taps, p for substrate taps), metal1 on the listed sides
proc ring {x y width height kind sides} {
    if {$kind eq "n"} {
        set parameters [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    } else {
        set parameters [dict create plus_diff_type psd plus_contact_type psc sub_type pwell]
    }
    foreach side {l r t b} {
        dict set parameters viag$side [expr {$side in $sides ? 100 : 0}]
    }
    set parameters [dict merge $sky130::ruleset $parameters]
    box values [um $x] [um $y] [um $x] [um $y]
    tech unlock *
    sky130::guard_ring $width $height $parameters
    tech revert
}

# Metal1 over the gate contacts of gates j1 to j2
proc gate_strap {x y nf l j1 j2} {
    set half [pad_half $l]
    rect metal1 [expr {[gate $x $nf $l $j1] - $half}] [expr {$y - 0.115}] \
        [expr {[gate $x $nf $l $j2] + $half}] [expr {$y + 0.115}]
}

# End dummy's gate contact to its outer column (side 1 for the top contacts, -1 for the bottom)
proc dummy_tie {x y w l nf type end side} {
    set pad_y [expr {$y + $side * [pad_offset $w $type]}]
    set edge_y [expr {$y + $side * ($w / 2.0 - 0.2)}]
    set half [pad_half $l]
    if {$end eq "west"} {
        set column_x [column $x $nf $l 0]
        set inner [expr {[gate $x $nf $l 0] - $half + 0.3}]
        set outer [expr {$column_x - 0.115}]
    } else {
        set column_x [column $x $nf $l $nf]
        set inner [expr {[gate $x $nf $l [expr {$nf - 1}]] + $half - 0.3}]
        set outer [expr {$column_x + 0.115}]
    }
    rect metal1 [expr {$column_x - 0.115}] $edge_y [expr {$column_x + 0.115}] [expr {$pad_y + $side * 0.115}]
    rect metal1 $outer [expr {$pad_y - 0.115}] $inner [expr {$pad_y + 0.115}]
}

# Source or drain column to a metal2 bus
proc column_via {x bus_y bus_width} {
    set half [expr {$bus_width / 2.0 - 0.2}]
    via1_area [expr {$x - 0.13}] [expr {$bus_y - $half}] [expr {$x + 0.13}] [expr {$bus_y + $half}]
}


# Metal3 to metal4, for the macro's straps and its wires over the blocks
proc via3_area {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal4 [expr {$x1 - 0.065}] [expr {$y1 - 0.065}] [expr {$x2 + 0.065}] [expr {$y2 + 0.065}]
    rect via3 $x1 $y1 $x2 $y2
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    via3_area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# CELL FILES
# Each block writes its .mag files into build/layout/NAME/ and its GDS to build/layout/NAME.gds, so
# that one block's script never deletes another's generated devices. Run from the project's root.
proc begin_cell {name} {
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach stale [glob -nocomplain *.mag] {
        file delete $stale
    }
    load $name
    snap internal
    box values 0 0 0 0
}

# Runs the drawing procedure; Magic waits at its prompt after an error in a script, so a failure
# exits with status 1.
proc draw_or_exit {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name.tcl: $message"
        exit 1
    }
}

proc write_cell {name} {
    cellname delete (UNNAMED)
    load $name
    select top cell
    writeall force
    gds write ../$name.gds
}
