# DEVICE SIZES
# Model, total width, length and fingers, as in cells/fs_preamp.spice, fs_latch.spice and fs_ladder.spice.
# The delay resistor's last column is its number of series segments, each a straight generator resistor.
set size {
    preamp.xtail     {pfet_01v8_lvt      32    3     4}
    preamp.xinf      {pfet_01v8_lvt      160   2     8}
    preamp.xinr      {pfet_01v8_lvt      160   2     8}
    preamp.xdiode    {nfet_01v8_lvt      192   1     8}
    preamp.xmirror   {nfet_01v8_lvt      192   1     8}
    preamp.xclampup  {nfet_01v8_lvt      8     0.5   2}
    preamp.xclampdown {nfet_01v8_lvt     8     0.5   2}
    latch.xclkp      {pfet_01v8          2     0.15  1}
    latch.xclkn      {nfet_01v8          1     0.15  1}
    latch.xtail      {pfet_01v8          4     0.15  2}
    latch.xinp       {pfet_01v8_lvt      2     0.5   1}
    latch.xinn       {pfet_01v8_lvt      2     0.5   1}
    latch.xcrossp1   {pfet_01v8          2     0.15  1}
    latch.xcrossp2   {pfet_01v8          2     0.15  1}
    latch.xcrossn1   {nfet_01v8          1     0.15  1}
    latch.xcrossn2   {nfet_01v8          1     0.15  1}
    latch.xresetp    {nfet_01v8          0.5   0.15  1}
    latch.xresetn    {nfet_01v8          0.5   0.15  1}
    latch.xresetop   {nfet_01v8          0.5   0.15  1}
    latch.xreseton   {nfet_01v8          0.5   0.15  1}
    latch.xdump      {pfet_01v8_lvt      0.84  0.5   1}
    latch.xdumn      {pfet_01v8_lvt      0.84  0.5   1}
    latch.xqp1       {pfet_01v8          2     0.15  1}
    latch.xqp2       {pfet_01v8          2     0.15  1}
    latch.xqbp1      {pfet_01v8          2     0.15  1}
    latch.xqbp2      {pfet_01v8          2     0.15  1}
    latch.xqn1       {nfet_01v8          0.5   0.15  1}
    latch.xqn2       {nfet_01v8          0.5   0.15  1}
    latch.xqbn1      {nfet_01v8          0.5   0.15  1}
    latch.xqbn2      {nfet_01v8          0.5   0.15  1}
    latch.xeqdelay   {res_high_po_0p35   0.35  150   6}
    latch.xeqcap     {pfet_01v8          4     4     1}
    latch.xeqinvp    {pfet_01v8          1     0.15  1}
    latch.xeqinvn    {nfet_01v8          0.5   0.15  1}
    latch.xeq        {nfet_01v8          4     0.15  1}
    ladder.xunit     {res_high_po_5p73   5.73  16.37 1}
    ladder.xswitch   {nfet_01v8          4     0.5   1}
}

# FLOORPLAN (um)
set vdd_trunk   24.3        ;# metal3 supply trunks on both sides of the preamp and latch
set vss_trunk   26.5
set trunk_width 1.0
set pb_y        -25.5       ;# tail bias line between the pair and the load
set tail_x      18.6        ;# tail halves, left and right of the pair
set latch_pitch 2.6         ;# latch slot pitch
set switch_x    31.0        ;# tap switches, west of the ladder
set eqcap_x     23.8        ;# equalizer MOS capacitor, under the supply trunks
set eqdelay_x   30.6        ;# equalizer delay resistor, under the ladder
set ladder_x    53.0

# SETUP
source [file join [file dirname [info script]] draw.tcl]
begin_cell fs_core



# PREAMP
# The pair is two rows of two-finger units, ABBA over BAAB, that share their source columns. The
# dummy finger at each end of a row has its gate, source and drain on the common source, because
# LVS drops a dummy only when all three are on one net.
proc draw_preamp {} {
    global vdd_trunk vss_trunk trunk_width pb_y tail_x preamp

    lassign [sizes preamp.xinf] w l nf
    if {[sizes preamp.xinr] ne [sizes preamp.xinf] || $nf % 8 != 0} {
        error "the pair is drawn for two equal devices of 8, 16, ... fingers"
    }
    set type [model preamp.xinf]
    set wf [expr {$w / double($nf)}]
    set units [expr {$nf / 2}]
    set row_fingers [expr {2 * $units + 2}]
    set row_y [expr {$wf / 2.0 + 0.435 + 2.05}]
    set ring_x [expr {[column 0 $row_fingers $l $row_fingers] + 1.15}]
    set ring_y [expr {$row_y + $wf / 2.0 + 0.485 + 0.63}]
    set bus_width [expr {min(1.5, 0.1 * $wf)}]
    set bus_offset [expr {0.3 * $wf}]
    set outr_x [expr {-($ring_x + 0.7)}]
    set cs_x [expr {$ring_x + 2.1}]
    set inf_y 0.6
    set inr_y -0.6
    set preamp(outr_x) $outr_x
    set preamp(out_x) [expr {-$outr_x}]
    set preamp(inr_y) $inr_y

    # ROWS
    foreach row {1 2} side {1 -1} {
        set y [expr {$side * $row_y}]
        device xpair$row $type 0 $y w [format %g $wf] l $l nf $row_fingers guard 0
        for {set m 0} {$m < $units} {incr m} {
            set slot [expr {$m % 4}]
            set first [expr {$slot == 0 || $slot == 3}]
            set device($row,$m) [expr {($row == 1) == $first ? "A" : "B"}]
        }

        # gate straps, one a run of units
        set pad_y [expr {$y - $side * [pad_offset $wf $type]}]
        set m 0
        while {$m < $units} {
            set last $m
            while {$last + 1 < $units && $device($row,[expr {$last + 1}]) eq $device($row,$m)} {
                incr last
            }
            gate_strap 0 $pad_y $row_fingers $l [expr {2 * $m + 1}] [expr {2 * $last + 2}]
            set own_y [expr {$device($row,$m) eq "A" ? $inf_y : $inr_y}]
            set crossing [expr {($row == 1) != ($device($row,$m) eq "A")}]
            set stub_unit [expr {$crossing && $row == 2 ? $last : $m}]
            set stub_x [column 0 $row_fingers $l [expr {2 * $stub_unit + 2}]]
            vwire metal1 $stub_x $pad_y $own_y 0.4
            via1 $stub_x $own_y
            set m [expr {$last + 1}]
        }

        # end dummies
        dummy_tie 0 $y $wf $l $row_fingers $type west $side
        dummy_tie 0 $y $wf $l $row_fingers $type east $side

        # source and drain buses
        set cs_y [expr {$y + $side * $bus_offset}]
        set outr_y $y
        set out_y [expr {$y - $side * $bus_offset}]
        set west [expr {[column 0 $row_fingers $l 0] - 0.5}]
        set east [expr {-$west}]
        hwire metal2 $cs_y [expr {-$cs_x - 0.4}] [expr {$cs_x + 0.4}] $bus_width
        hwire metal2 $outr_y [expr {$outr_x - 0.4}] $east $bus_width
        hwire metal2 $out_y $west [expr {-$outr_x + 0.4}] $bus_width
        for {set k 0} {$k <= $row_fingers} {incr k} {
            set x [column 0 $row_fingers $l $k]
            if {$k % 2 == 1 || $k == 0 || $k == $row_fingers} {
                column_via $x $cs_y $bus_width
            } elseif {$device($row,[expr {$k / 2 - 1}]) eq "A"} {
                column_via $x $outr_y $bus_width
            } else {
                column_via $x $out_y $bus_width
            }
        }
        set half [expr {$bus_width / 2.0 - 0.2}]
        via2_area [expr {$outr_x - 0.25}] [expr {$outr_y - $half}] [expr {$outr_x + 0.25}] [expr {$outr_y + $half}]
        via2_area [expr {-$outr_x - 0.25}] [expr {$out_y - $half}] [expr {-$outr_x + 0.25}] [expr {$out_y + $half}]
        foreach x [list [expr {-$cs_x}] $cs_x] {
            via2_area [expr {$x - 0.25}] [expr {$cs_y - $half}] [expr {$x + 0.25}] [expr {$cs_y + $half}]
        }
    }

    # GATE TRACKS
    set track_end [expr {$ring_x + 0.5}]
    hwire metal2 $inf_y [expr {-$vdd_trunk}] $track_end 0.6
    hwire metal2 $inr_y [expr {-$track_end}] $track_end 0.6
    set bl_x [expr {-$vdd_trunk + 1.5}]
    via2 $bl_x $inf_y
    pad bl $bl_x $inf_y

    # WELL RING ON VDD
    ring 0 0 [expr {2 * $ring_x}] [expr {2 * $ring_y}] n {t}
    hwire metal2 $ring_y [expr {-$vdd_trunk}] $vdd_trunk 0.5
    foreach x {-9 -3 3 9} {
        via1 $x $ring_y
    }
    foreach x [list [expr {-$vdd_trunk}] $vdd_trunk] {
        via2 $x $ring_y
    }

    # TAIL, ONE HALF EACH SIDE
    lassign [sizes preamp.xtail] w l nf
    if {$nf % 2 != 0} {
        error "the tail is drawn in two halves and needs an even number of fingers"
    }
    set type [model preamp.xtail]
    set half_fingers [expr {$nf / 2}]
    set wf [expr {$w / double($nf)}]
    lassign [guard_half $wf $l $half_fingers $type] guard_x guard_y
    set tail_bus [expr {min(1.5, 0.1 * $wf)}]
    set tail_offset [expr {0.3 * $wf}]
    set pad_y [expr {-[pad_offset $wf $type]}]
    foreach name {xtail_west xtail_east} side {-1 1} {
        set x [expr {$side * $tail_x}]
        device $name $type $x 0 w [format %g $wf] l $l nf $half_fingers guard 1 viagl 100 viagr 100
        set west [expr {[column $x $half_fingers $l 0] - 0.4}]
        set east [expr {[column $x $half_fingers $l $half_fingers] + 0.4}]
        set inner [expr {$side > 0 ? $west : $east}]
        set outer [expr {$side > 0 ? $east : $west}]
        hwire metal2 $tail_offset [expr {$side * ($cs_x - 0.4)}] $outer $tail_bus
        hwire metal2 [expr {-$tail_offset}] $inner [expr {$side * $vdd_trunk}] $tail_bus
        for {set k 0} {$k <= $half_fingers} {incr k} {
            set column_x [column $x $half_fingers $l $k]
            column_via $column_x [expr {$k % 2 ? $tail_offset : -$tail_offset}] $tail_bus
        }
        set tail_half [expr {$tail_bus / 2.0 - 0.2}]
        via2_area [expr {$side * $cs_x - 0.25}] [expr {$tail_offset - $tail_half}] \
            [expr {$side * $cs_x + 0.25}] [expr {$tail_offset + $tail_half}]
        via2_area [expr {$side * $vdd_trunk - 0.25}] [expr {-$tail_offset - $tail_half}] \
            [expr {$side * $vdd_trunk + 0.25}] [expr {-$tail_offset + $tail_half}]
        set ring_side [expr {$x + $side * $guard_x}]
        via1_area [expr {$ring_side - 0.13}] [expr {-$tail_offset - $tail_half}] \
            [expr {$ring_side + 0.13}] [expr {-$tail_offset + $tail_half}]

        # bias
        gate_strap $x $pad_y $half_fingers $l 0 [expr {$half_fingers - 1}]
        via1 $x $pad_y
        vwire metal2 $x $pad_y $pb_y 0.5
    }
    hwire metal2 $pb_y [expr {-$tail_x - 0.25}] [expr {$tail_x + 0.25}] 0.5
    via2 0 $pb_y
    pad pb 0 $pb_y
    rect metal2 [expr {-$tail_x - 2.5}] [expr {$pb_y - 0.25}] [expr {-$tail_x - 1.5}] [expr {$pb_y + 0.25}]
    via2 [expr {-$tail_x - 2.0}] $pb_y
    pad pc [expr {-$tail_x - 2.0}] $pb_y

    # CROSS-OVERS TO THE LOAD AND LATCH
    foreach x [list [expr {-$cs_x}] $cs_x] {
        vwire metal3 $x [expr {-$row_y - $bus_offset - 0.6}] [expr {$row_y + $bus_offset + 0.6}] 0.8
    }
    set preamp(cross_top) [expr {$row_y + 0.6}]
    set preamp(bottom) [expr {-$ring_y}]
}


# LOAD
# Interdigitated ABBA units with a dummy at each end. Every active gate is on outr, the diode's drain.
# The row hangs from the top of its guard ring, so a wider finger grows it downwards.
proc draw_load {top} {
    global vss_trunk preamp load

    lassign [sizes preamp.xdiode] w l nf
    if {[sizes preamp.xmirror] ne [sizes preamp.xdiode] || $nf % 4 != 0} {
        error "the load is drawn for two equal devices of 4, 8, ... fingers"
    }
    set type [model preamp.xdiode]
    set wf [expr {$w / double($nf)}]
    set units $nf
    set row_fingers [expr {2 * $units + 2}]
    lassign [guard_half $wf $l $row_fingers $type] guard_x guard_y
    set y [expr {$top - $guard_y}]
    set load(top) $top
    set load(bottom) [expr {$y - $guard_y}]
    device xload $type 0 $y w [format %g $wf] l $l nf $row_fingers guard 1 viagl 100 viagr 100

    # gates and diode drains
    set pad_y [expr {$y + [pad_offset $wf $type]}]
    gate_strap 0 $pad_y $row_fingers $l 1 [expr {$row_fingers - 2}]
    for {set m 0} {$m < $units} {incr m} {
        set slot [expr {$m % 4}]
        set device($m) [expr {$slot == 0 || $slot == 3 ? "A" : "B"}]
        if {$device($m) eq "A"} {
            set x [column 0 $row_fingers $l [expr {2 * $m + 2}]]
            rect metal1 [expr {$x - 0.115}] [expr {$y + $wf / 2.0 - 0.2}] [expr {$x + 0.115}] $pad_y
        }
    }
    dummy_tie 0 $y $wf $l $row_fingers $type west -1
    dummy_tie 0 $y $wf $l $row_fingers $type east -1

    # buses
    set bus_width [expr {min(1.5, 0.1 * $wf)}]
    set bus_offset [expr {0.3 * $wf}]
    set outr_y [expr {$y + $bus_offset}]
    set vss_y [expr {$y - $bus_offset}]
    set load(outr_y) $outr_y
    set west [expr {[column 0 $row_fingers $l 0] - 0.5}]
    set load(east) [expr {-$west}]
    hwire metal2 $outr_y [expr {$preamp(outr_x) - 0.4}] [expr {-$west}] $bus_width
    hwire metal2 $y $west [expr {$preamp(out_x) + 0.4}] $bus_width
    hwire metal2 $vss_y [expr {-$vss_trunk}] $vss_trunk $bus_width
    for {set k 0} {$k <= $row_fingers} {incr k} {
        set x [column 0 $row_fingers $l $k]
        if {$k % 2 == 1 || $k == 0 || $k == $row_fingers} {
            column_via $x $vss_y $bus_width
        } elseif {$device([expr {$k / 2 - 1}]) eq "A"} {
            column_via $x $outr_y $bus_width
        } else {
            column_via $x $y $bus_width
        }
    }
    set half [expr {$bus_width / 2.0 - 0.2}]
    foreach x [list [expr {-$guard_x}] $guard_x] {
        via1_area [expr {$x - 0.13}] [expr {$vss_y - $half}] [expr {$x + 0.13}] [expr {$vss_y + $half}]
    }
    foreach x [list [expr {-$vss_trunk}] $vss_trunk] {
        via2_area [expr {$x - 0.25}] [expr {$vss_y - $half}] [expr {$x + 0.25}] [expr {$vss_y + $half}]
    }
    via2_area [expr {$preamp(outr_x) - 0.25}] [expr {$outr_y - $half}] \
        [expr {$preamp(outr_x) + 0.25}] [expr {$outr_y + $half}]
    via2_area [expr {$preamp(out_x) - 0.25}] [expr {$y - $half}] \
        [expr {$preamp(out_x) + 0.25}] [expr {$y + $half}]
}


# OUTPUT CLAMP
# Both clamp devices share one four-finger row east of the load, where out comes down on metal3.
# Columns alternate outr, out, outr, out, outr: fingers 0 and 1 are xclampup with their gates on
# out, fingers 2 and 3 xclampdown with their gates on outr. The row's outr bus continues the load's.
proc draw_clamp {} {
    global preamp load vss_trunk

    lassign [sizes preamp.xclampup] w l nf
    if {[sizes preamp.xclampdown] ne [sizes preamp.xclampup] || $nf != 2} {
        error "the clamp is drawn for two equal devices of two fingers"
    }
    set type [model preamp.xclampup]
    set wf [expr {$w / double($nf)}]
    set fingers [expr {2 * $nf}]
    lassign [guard_half $wf $l $fingers $type] guard_x guard_y
    set x [expr {$preamp(out_x) + 0.4 + 1.0 + $guard_x}]
    set outr_y $load(outr_y)
    set out_y [expr {$outr_y + 1.0}]
    set y [expr {$outr_y + 0.5}]
    device xclamp $type $x $y w [format %g $wf] l $l nf $fingers guard 1 viagl 100 viagr 100

    # xclampup gates to its drain column, on top
    set top_y [expr {$y + [pad_offset $wf $type]}]
    gate_strap $x $top_y $fingers $l 0 1
    set drain_x [column $x $fingers $l 1]
    rect metal1 [expr {$drain_x - 0.115}] [expr {$y + $wf / 2.0 - 0.2}] [expr {$drain_x + 0.115}] $top_y

    # xclampdown gates to its drain column at the east end, underneath
    set bottom_y [expr {$y - [pad_offset $wf $type]}]
    set drain_x [column $x $fingers $l $fingers]
    gate_strap $x $bottom_y $fingers $l 2 3
    rect metal1 [expr {[gate $x $fingers $l 3]}] [expr {$bottom_y - 0.115}] [expr {$drain_x + 0.115}] [expr {$bottom_y + 0.115}]
    rect metal1 [expr {$drain_x - 0.115}] [expr {$y - $wf / 2.0 + 0.2}] [expr {$drain_x + 0.115}] $bottom_y

    # buses
    for {set k 0} {$k <= $fingers} {incr k} {
        via1 [column $x $fingers $l $k] [expr {$k % 2 ? $out_y : $outr_y}]
    }
    set east [expr {[column $x $fingers $l $fingers] + 0.2}]
    hwire metal2 $outr_y $load(east) $east 0.4
    hwire metal2 $out_y [expr {$preamp(out_x) - 0.2}] $east 0.4
    via2 $preamp(out_x) $out_y

    # guard to the vss trunk
    set guard_y [expr {$y - 1.0}]
    via1 [expr {$x + $guard_x}] $guard_y
    hwire metal2 $guard_y [expr {$x + $guard_x}] [expr {$vss_trunk + 0.3}] 0.4
    via2 $vss_trunk $guard_y
}


# LATCH
# One row of pfets over one row of nfets, a device to a slot. Sources and drains leave their devices
# sideways on metal1 and run vertically to metal2 tracks, and gates leave through their contacts.
# A device of n fingers takes n slots.
# Slot: pfet {name west gate east}, nfet {name west gate east}
set latch_slots {
    {{xclkp    clkb clk  vdd }  {xclkn    clkb clk  vss }}
    {{xqbp1    vdd  on   qbs }  {xqbn1    vss  on   qb  }}
    {{xqbp2    qbs  q    qb  }  {xqbn2    qb   q    vss }}
    {{xdumn    clkb inn  clkb}  {xreseton vss  clkb on  }}
    {{xcrossp2 on   op   dn  }  {xcrossn2 on   op   vss }}
    {{xinn     dn   inn  tail}  {xresetn  vss  clkb dn  }}
    {{xtail    tail clkb vdd }  {}}
    {{xtail    vdd  clkb tail}  {}}
    {{xinp     tail inp  dp  }  {xresetp  dp   clkb vss }}
    {{xcrossp1 dp   on   op  }  {xcrossn1 vss  on   op  }}
    {{xdump    clkb inp  clkb}  {xresetop op   clkb vss }}
    {{xqp2     q    qb   qs  }  {xqn2     vss  qb   q   }}
    {{xqp1     qs   op   vdd }  {xqn1     q    op   vss }}
    {{xeqinvp  vdd  eqdelay eq}  {xeqinvn  vss  eqdelay eq}}
}

# The equalizer's nfet sits in the nfet row on the centre line, under the gap between the tail
# halves, with inn to the west and inp to the east, so that out and outr see the same wiring.
# Centre: nfet {name west gate east}
set latch_centre {xeq inn eq inp}

# Tracks over the pfet ring are listed from the ring up, and those between the rings from the top
# down. Nets in one group share a track, and vss runs under the nfet ring. eq takes the lowest
# track, far from the input track, so that it meets inp and inn only where their equalizer lines
# cross it.
set latch_upper {tail vdd}
set latch_channel {{inp inn} op on q qb {dp dn eqdelay} clkb eq}
set latch_local {qs qbs}

proc draw_latch {y} {
    global latch_slots latch_centre latch_upper latch_channel latch_local latch_pitch
    global vdd_trunk vss_trunk preamp latch

    # ROWS AND TRACKS
    set reach(p) 0
    set reach(n) 0
    foreach entry $latch_slots {
        foreach spec $entry row {p n} {
            if {$spec eq ""} { continue }
            set name [lindex $spec 0]
            lassign [sizes latch.$name] w l nf
            set contact [expr {[pad_offset [expr {$w / double($nf)}] [model latch.$name]] + 0.165}]
            set reach($row) [expr {max($reach($row), $contact)}]
        }
    }
    set name [lindex $latch_centre 0]
    lassign [sizes latch.$name] w l nf
    set contact [expr {[pad_offset [expr {$w / double($nf)}] [model latch.$name]] + 0.165}]
    set reach(n) [expr {max($reach(n), $contact)}]
    set ring_p [expr {$reach(p) + 0.615}]
    set ring_n [expr {$reach(n) + 0.56}]
    set y_p $y
    set level [expr {$y_p + $ring_p + 0.8}]
    foreach group $latch_upper {
        foreach track_net $group { dict set track_at $track_net $level }
        set level [expr {$level + 0.8}]
    }
    set level [expr {$y_p - $ring_p - 0.9}]
    foreach group $latch_channel {
        foreach track_net $group { dict set track_at $track_net $level }
        set level [expr {$level - 0.6}]
    }
    set y_n [expr {$level - 0.2 - $ring_n}]
    set y_vss [expr {$y_n - $ring_n - 0.9}]
    dict set track_at vss $y_vss
    set slots [llength $latch_slots]
    set lines {}
    set gate_lines {}

    # DEVICES
    foreach entry $latch_slots {
        foreach spec $entry {
            if {$spec ne ""} { dict incr taken [lindex $spec 0] }
        }
    }
    dict for {name count} $taken {
        if {[lindex [sizes latch.$name] 2] != $count} {
            error "latch device $name has [lindex [sizes latch.$name] 2] fingers but $count slots"
        }
    }
    set tails [lsearch -all -index {0 0} $latch_slots xtail]
    set centre [expr {([lindex $tails 0] + [lindex $tails end]) / 2.0}]
    for {set j 0} {$j < $slots} {incr j} {
        set x($j) [expr {($j - $centre) * $latch_pitch}]
    }
    for {set j 0} {$j < $slots} {incr j} {
        foreach spec [lindex $latch_slots $j] row {p n} {
            if {$spec eq ""} { set net($j,$row,west) ""; set net($j,$row,east) ""; continue }
            lassign $spec name west gate_net east
            lassign [sizes latch.$name] w l nf
            set instance $name
            if {$nf > 1} { set instance ${name}_[expr {$j}] }
            set row_y [expr {$row eq "p" ? $y_p : $y_n}]
            set pad_y [row_device $instance latch.$name $x($j) $row_y $row]
            set net($j,$row,west) $west
            set net($j,$row,east) $east
            set strip($j,$row,west) [expr {$x($j) - [pitch $l] / 2.0}]
            set strip($j,$row,east) [expr {$x($j) + [pitch $l] / 2.0}]
            lappend gate_lines [list $gate_net $x($j) $pad_y $row]
            if {$row eq "n"} { set direct($x($j)) $pad_y }
        }
    }

    # EQUALIZER ON THE CENTRE LINE
    lassign $latch_centre name west centre_gate east
    set l [lindex [sizes latch.$name] 1]
    set pad_y [row_device $name latch.$name 0 $y_n n]
    lappend gate_lines [list $centre_gate 0 $pad_y n]
    set centre_lines {}
    foreach centre_net [list $west $east] side {-1 1} {
        set line_x [expr {$side * 0.85}]
        hwire metal1 $y_n [expr {$side * [pitch $l] / 2.0}] $line_x 0.26
        lappend lines [list $centre_net $line_x $y_n n]
        lappend centre_lines $line_x
    }

    # SOURCE AND DRAIN LINES
    # Facing columns of neighbours on one net share a line at the slot boundary. A pfet line and an
    # nfet line of one net at one boundary are aligned so that they meet in the channel.
    for {set j -1} {$j < $slots} {incr j} {
        set k [expr {$j + 1}]
        foreach row {p n} {
            set a [expr {$j >= 0 ? $net($j,$row,east) : ""}]
            set b [expr {$k < $slots ? $net($k,$row,west) : ""}]
            set row_y [expr {$row eq "p" ? $y_p : $y_n}]
            if {$j >= 0} { set left [expr {$x($j) + 0.85}]; set middle [expr {$x($j) + $latch_pitch / 2.0}] }
            if {$k < $slots} { set right [expr {$x($k) - 0.85}] }
            if {$a ne "" && $a eq $b} {
                if {$a in $latch_local} {
                    hwire metal1 $row_y $strip($j,$row,east) $strip($k,$row,west) 0.26
                    continue
                }
                set line_x $middle
                foreach {other_x other_net} [list $left $net($j,[expr {$row eq "p" ? "n" : "p"}],east) \
                        $right [expr {$k < $slots ? $net($k,[expr {$row eq "p" ? "n" : "p"}],west) : ""}]] {
                    if {$other_net eq $a} { set line_x $other_x }
                }
                hwire metal1 $row_y $strip($j,$row,east) $strip($k,$row,west) 0.26
                lappend lines [list $a $line_x $row_y $row]
                continue
            }
            if {$a ne ""} {
                hwire metal1 $row_y $strip($j,$row,east) $left 0.26
                lappend lines [list $a $left $row_y $row]
            }
            if {$b ne ""} {
                hwire metal1 $row_y $right $strip($k,$row,west) 0.26
                lappend lines [list $b $right $row_y $row]
            }
        }
    }

    # LINES TO TRACKS
    set extent [dict create]
    foreach line [concat $lines $gate_lines] {
        lassign $line line_net line_x start_y row
        if {[dict exists $track_at $line_net]} {
            set track_y [dict get $track_at $line_net]
        } else {
            # gate with no track, straight to the nfet below
            if {$row eq "p"} { vwire metal1 $line_x $start_y $direct($line_x) 0.26 }
            continue
        }
        vwire metal1 $line_x $start_y $track_y 0.26
        via1 $line_x $track_y
        dict lappend extent $line_net $line_x
    }

    # eq's track spans both equalizer lines, so that inp and inn cross it alike
    dict lappend extent $centre_gate {*}$centre_lines

    # TRACKS
    set inputs [dict create inp $preamp(out_x) inn $preamp(outr_x)]
    dict for {track_net xs} $extent {
        if {[dict exists $inputs $track_net]} { lappend xs [dict get $inputs $track_net] }
        set west [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set east [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set track_y [dict get $track_at $track_net]
        set width 0.32
        if {$track_net eq "vss"} {
            set west [expr {-$vss_trunk}]; set east $vss_trunk; set width 0.6
        } elseif {$track_net eq "vdd"} {
            set west [expr {-$vdd_trunk}]; set east $vdd_trunk; set width 0.6
        }
        hwire metal2 $track_y $west $east $width
        set track($track_net) $track_y
        set latch(track,$track_net) $track_y
        set latch(end,$track_net) $east
    }
    foreach trunk [list [expr {-$vdd_trunk}] $vdd_trunk] {
        via2 $trunk $track(vdd)
    }
    foreach trunk [list [expr {-$vss_trunk}] $vss_trunk] {
        via2 $trunk $track(vss)
    }
    dict for {input_net input_x} $inputs {
        via2 $input_x $track($input_net)
    }
    set latch(input_y) $track(inp)

    # RINGS
    lassign [row_rings $x(0) $x([expr {$slots - 1}]) $y_p $ring_p $y_n $ring_n $track(vdd) $track(vss)] west east
    set latch(east) $east

    # PINS
    set strobe_y [expr {$y_p - $ring_p - 0.4}]
    via1 $x(0) $strobe_y
    via2 $x(0) $strobe_y
    pad strobe $x(0) $strobe_y
    via2 $x(2) $track(q)
    pad q $x(2) $track(q)
    via2 $x(4) $track(qb)
    pad qb $x(4) $track(qb)
    set latch(bottom) [expr {$y_vss - 0.3}]
}


# EQUALIZER DELAY
# clkb reaches the equalizer's inverter through the delay resistor, loaded by the MOS capacitor on
# eqdelay. Both leave the latch on their channel tracks, east under the supply trunks.
proc draw_equalizer {} {
    global eqcap_x eqdelay_x vss_trunk latch

    # MOS CAPACITOR
    # Source, drain and body are all vdd, so both columns are strapped to the generator's well ring.
    lassign [sizes latch.xeqcap] w l nf
    set type [model latch.xeqcap]
    set cap_y $latch(track,vdd)
    device xeqcap $type $eqcap_x $cap_y w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set guard_x [lindex [guard_half $w $l $nf $type] 0]
    foreach side {-1 1} k [list 0 $nf] {
        rect metal1 [column $eqcap_x $nf $l $k] [expr {$cap_y - 0.5}] \
            [expr {$eqcap_x + $side * $guard_x}] [expr {$cap_y + 0.5}]
    }
    via1 [expr {$eqcap_x - $guard_x}] $cap_y
    set gate_y [expr {$cap_y - [pad_offset $w $type]}]
    via1 $eqcap_x $gate_y
    vwire metal2 $eqcap_x $gate_y $latch(track,eqdelay) 0.32

    # DELAY RESISTOR
    # Straight segments side by side, joined head to head alternately at the north and south ends,
    # so that both free ends are at the south, next to the latch's tracks.
    lassign [sizes latch.xeqdelay] w length segments
    if {$segments % 2 != 0} {
        error "the delay resistor is drawn with an even number of segments"
    }
    set l [expr {$length / double($segments)}]

    # generator geometry: segment pitch, and heads and ring from the centre
    set pitch [expr {$w + 0.48}]
    set body_half [expr {$l / 2.0 - 0.08}]
    set head_inner [expr {$body_half + 0.025}]
    set head_outer [expr {$body_half + 2.13}]
    set ring_reach [expr {$body_half + 2.935}]
    set res_y [expr {$latch(bottom) + $ring_reach}]  ;# ring's outer edge on the latch's bottom
    device xeqdelay [model latch.xeqdelay] $eqdelay_x $res_y w $w l [format %g $l] nx $segments guard 1 viagl 100
    for {set i 0} {$i < $segments} {incr i} {
        set segment_x($i) [expr {$eqdelay_x + ($i - ($segments - 1) / 2.0) * $pitch}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set side [expr {$i % 2 ? -1 : 1}]
        rect metal1 [expr {$segment_x($i) - 0.125}] [expr {$res_y + $side * ($head_outer - 0.65)}] \
            [expr {$segment_x([expr {$i + 1}]) + 0.125}] [expr {$res_y + $side * $head_outer}]
    }

    # ends to the latch's tracks
    set end_y [expr {$res_y - ($head_inner + $head_outer) / 2.0}]
    foreach end_net {clkb eqdelay} i [list 0 [expr {$segments - 1}]] {
        via1 $segment_x($i) $end_y
        vwire metal2 $segment_x($i) $end_y $latch(track,$end_net) 0.32
        hwire metal2 $latch(track,$end_net) [expr {$latch(end,$end_net) - 0.2}] [expr {$segment_x($i) + 0.16}] 0.32
    }

    # substrate ring to vss
    set ring_x [expr {$segment_x(0) - $w / 2.0 - 0.565}]
    hwire metal2 $latch(track,vss) $vss_trunk [expr {$ring_x + 0.18}] 0.6
    via1 $ring_x $latch(track,vss)
}


# LADDER AND TAP SWITCHES
# Units from west to east: top-end dummy, unit 4, unit 2, unit 1, unit 3, bottom-end dummy, so that
# units 1 and 2 sit at the centre and units 3 and 4 share their centroid.
proc draw_ladder {} {
    global switch_x ladder_x vss_trunk preamp

    lassign [sizes ladder.xunit] w l nf
    set pitch [expr {$w + 0.48}]
    set count 6
    device xladder [model ladder.xunit] $ladder_x 0 w $w l $l nx $count guard 0
    for {set i 0} {$i < $count} {incr i} {
        set unit_x($i) [expr {$ladder_x + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    set pad_half [expr {$w / 2.0 - 0.02}]
    set pad_inner [expr {$l / 2.0 - 0.08 + 0.055}]
    set pad_outer [expr {$l / 2.0 - 0.08 + 2.1}]
    set band_low [expr {$pad_inner + 0.5}]
    set band_high [expr {$pad_outer - 0.45}]

    # top-end dummy and unit 4 at the bottom, unit 2 and unit 1 share t1k at the top
    rect metal1 [expr {$unit_x(0) + $pad_half}] [expr {-$pad_outer}] [expr {$unit_x(1) - $pad_half}] [expr {-$pad_inner}]
    rect metal1 [expr {$unit_x(0) - $pad_half}] [expr {-$pad_inner}] [expr {$unit_x(0) + $pad_half}] $pad_inner
    rect metal1 [expr {$unit_x(2) + $pad_half}] $pad_inner [expr {$unit_x(3) - $pad_half}] $pad_outer
    rect metal1 [expr {$unit_x(5) - $pad_half}] [expr {-$pad_inner}] [expr {$unit_x(5) + $pad_half}] $pad_inner

    # bot: unit 1 bottom to the bottom-end dummy, over unit 3's bottom contact
    foreach i {3 5} {
        via1_area [expr {$unit_x($i) - 1.0}] [expr {-$band_high - 0.13}] [expr {$unit_x($i) + 1.0}] [expr {-$band_high + 0.13}]
    }
    hwire metal2 [expr {-$band_high}] $unit_x(3) $unit_x(5) 0.5

    # t2k: unit 2 bottom to unit 3 bottom on metal3, over unit 1
    foreach i {2 4} {
        via1 [expr {$unit_x($i) - 0.4}] [expr {-$band_low}]
        hwire metal2 [expr {-$band_low}] [expr {$unit_x($i) - 0.4}] [expr {$unit_x($i) + 0.4}] 0.36
        via2 [expr {$unit_x($i) + 0.4}] [expr {-$band_low}]
    }
    set t2k_x [expr {$switch_x + 2.0}]
    hwire metal3 [expr {-$band_low}] [expr {$t2k_x - 0.3}] [expr {$unit_x(4) + 0.6}] 0.6

    # middle: unit 4 top to unit 3 top on metal3
    foreach i {1 4} {
        via1 [expr {$unit_x($i) - 0.4}] $band_low
        hwire metal2 $band_low [expr {$unit_x($i) - 0.4}] [expr {$unit_x($i) + 0.4}] 0.36
        via2 [expr {$unit_x($i) + 0.4}] $band_low
    }
    hwire metal3 $band_low [expr {$unit_x(1) + 0.1}] [expr {$unit_x(4) + 0.7}] 0.6

    # SWITCHES
    # margin-intact (t1k) above, normal (t2k) in the middle, margin-blown (top) below
    lassign [sizes ladder.xswitch] switch_w switch_l switch_nf
    set type [model ladder.xswitch]
    set offset [pad_offset $switch_w $type]
    set strip [expr {[pitch $switch_l] / 2.0}]
    set vref_x [expr {$switch_x - 1.0}]
    set tap_x [expr {$switch_x + 1.0}]
    foreach name {xmarginintact xnormal xmarginblown} y {6.0 0.0 -6.0} gate_net {smi sn smb} {
        device $name $type $switch_x $y w $switch_w l $switch_l nf 1 guard 0
        hwire metal1 $y $vref_x [expr {$switch_x - $strip}] 0.26
        set pad_y [expr {$y + $offset}]
        rect metal1 [expr {$switch_x - 0.2}] [expr {$pad_y - 0.115}] [expr {$switch_x + 0.2}] [expr {$pad_y + 0.115}]
        set gate_pad($gate_net) [list $switch_x $pad_y]
    }
    # gate pads for the macro, one column each so that its three wires run side by side; the vias sit
    # above the gate contacts, clear of the switches' own source and drain strips
    foreach gate_net {smi sn smb} pad_x [list [expr {$switch_x - 2.0}] [expr {$switch_x - 1.0}] $switch_x] {
        lassign $gate_pad($gate_net) gate_x gate_y
        set via_y [expr {$gate_y + 0.55}]
        vwire metal1 $gate_x $gate_y [expr {$via_y + 0.18}] 0.26
        via1 $gate_x $via_y
        hwire metal2 $via_y [expr {$pad_x - 0.2}] [expr {$gate_x + 0.2}] 0.4
        via2 $pad_x $via_y
        pad $gate_net $pad_x $via_y
    }
    vwire metal1 $vref_x -6.13 6.13 0.26
    via1 $vref_x $preamp(inr_y)
    hwire metal2 $preamp(inr_y) 0 $vref_x 0.6

    # t1k from the shared top contacts, west over unit 4 and the top-end dummy
    hwire metal1 6.0 [expr {$switch_x + $strip}] $tap_x 0.26
    vwire metal1 $tap_x 6.0 $band_high 0.26
    via1 $tap_x $band_high
    via1 [expr {$unit_x(2) + 1.0}] $band_high
    hwire metal2 $band_high [expr {$tap_x - 0.2}] [expr {$unit_x(2) + 1.2}] 0.5

    # t2k up from its metal3 line
    hwire metal1 0.0 [expr {$switch_x + $strip}] $t2k_x 0.26
    via1 $t2k_x 0.0
    hwire metal2 0.0 [expr {$t2k_x - 0.2}] [expr {$t2k_x + 0.2}] 0.36
    vwire metal3 $t2k_x [expr {-$band_low - 0.3}] 0.3 0.6
    via2 $t2k_x 0.0

    # top straight along the bottom contacts
    hwire metal1 -6.0 [expr {$switch_x + $strip}] $tap_x 0.26
    vwire metal1 $tap_x -6.0 [expr {-$band_high}] 0.26
    hwire metal1 [expr {-$band_high}] $tap_x [expr {$unit_x(0) - $pad_half + 0.2}] 0.4

    # PINS
    pin t1k metal1 [expr {($unit_x(2) + $unit_x(3)) / 2.0}] [expr {$pad_inner + 0.5}]
    pin t2k metal1 $unit_x(2) [expr {-$band_high}]
    foreach port {top bot} i {0 5} {
        via1 $unit_x($i) 0
        via2 $unit_x($i) 0
        pad $port $unit_x($i) 0
    }

    # SUBSTRATE RING
    set west [expr {$switch_x - 2.2}]
    set east [expr {$unit_x(5) + $w / 2.0 + 1.0}]
    set ring_y [expr {$pad_outer + 1.0}]
    ring [expr {($west + $east) / 2.0}] 0 [expr {$east - $west}] [expr {2 * $ring_y}] p {l}
    via1 $west 4.0
    hwire metal2 4.0 $vss_trunk $west 0.5
    via2 $vss_trunk 4.0
}


# DRAW
proc draw_core {} {
    global preamp load latch pb_y vdd_trunk vss_trunk trunk_width

    draw_preamp
    draw_load [expr {$pb_y - 1.515}]
    draw_clamp
    draw_latch [expr {$load(bottom) - 5.1}]
    draw_equalizer
    draw_ladder

    # SUPPLY TRUNKS AND CROSS-OVERS
    set trunk_top [expr {-$preamp(bottom) + 0.5}]
    foreach x [list [expr {-$vdd_trunk}] $vdd_trunk] {
        vwire metal3 $x $latch(bottom) $trunk_top $trunk_width
    }
    foreach x [list [expr {-$vss_trunk}] $vss_trunk] {
        vwire metal3 $x $latch(bottom) $trunk_top $trunk_width
    }
    foreach x [list $preamp(outr_x) $preamp(out_x)] {
        vwire metal3 $x [expr {$latch(input_y) - 0.3}] $preamp(cross_top) 0.8
    }
    pin vdd metal3 [expr {-$vdd_trunk}] [expr {$trunk_top - 2.0}]
    pin vss metal3 [expr {-$vss_trunk}] [expr {$trunk_top - 6.0}]
}

draw_or_exit fs_core draw_core
write_cell fs_core
quit -noprompt
