# DEVICE SIZES
# Model, total width, length and fingers, as in cells/fs_mirror.spice. A resistor's last column is its
# number of straight generator segments.
set size {
    mirror.unit       {pfet_01v8_lvt      16    3     2}
    mirror.cascode    {pfet_01v8_lvt      8     0.7   2}
    mirror.xbias      {res_high_po_1p41   1.41  45    1}
    mirror.xpin       {res_high_po_1p41   1.41  1     1}
    mirror.xinvp      {pfet_01v8          1     0.15  1}
    mirror.xinvn      {nfet_01v8          0.5   0.15  1}
    mirror.xpassn     {nfet_01v8          1     0.15  1}
    mirror.xpassp     {pfet_01v8          2     0.15  1}
    mirror.xoff       {pfet_01v8          1     0.15  1}
    mirror.xtailpassn {nfet_01v8          1     0.15  1}
    mirror.xtailpassp {pfet_01v8          2     0.15  1}
    mirror.xtailoff   {pfet_01v8          1     0.15  1}
}

# UNIT PLACEMENT
# Rows from north to south, positions from west to east (R reference, F fuse, L ladder, D dummy).
# A reference at the centre needs an odd number of rows and of positions, so the array has an odd
# number of places and the 16 units (1 + 10 + 5) cannot fill it. Three rows of seven, the smallest
# such array within the block's width, leaves five places to dummy units. The fuse and ladder
# centroids, and the dummies' own, fall on the centre in both directions.
set unit_map {
    {F D L F D L F}
    {F L F R F D F}
    {F D L F D L F}
}

# Cascodes from west to east, one per unit
set cascode_order {F F F F F F F F F F L L L L L R}

# FLOORPLAN (um)
# The array is centred on the origin, the cascode row is south of it, the resistors and the en
# gating east of both. Every pad is on the south edge and the supply straps run along the north.
set row_pitch     10.0
set spine_x       29.9        ;# vdd spines, west and east of the array
set spine_width   1.6
set pb_x          28.4        ;# pb riser, east of the array
set sfuse_x       -11.515     ;# source risers from the array down to the cascodes
set sladder_x     11.515
set xref_x        21.4
set ifuse_x       -5.6        ;# output risers from the cascodes down to the pads
set ilad_x        12.6
set pc_x          26.0
set cascode_y     -19.3
set cascode_pitch 2.8
set resistor_x    32.5
set resistor_y    1.5
set gating_x      39.0        ;# first en gating slot
set gating_pitch  2.6
set gating_vdd_x  45.5        ;# vdd riser to the gating block
set en_x          40.3
set pt_x          49.8
set vss_x         52.8        ;# vss riser, east of the gating block
set vdd_strap_y   17.5
set vss_strap_y   20.5
set strap_width   2.0
set pad_size      1.2

# SETUP
source [file join [file dirname [info script]] draw.tcl]
begin_cell fs_mirror


# UNIT ARRAY
# Each row is one generator device: an end dummy finger, seven two-finger units that share their
# drain column, and an end dummy finger. Sources are shared between neighbours and go to the row's
# vdd bus, which the spines feed from both ends. Gates are strapped on the north contacts, where
# the row's pb line runs.
proc draw_units {} {
    global unit_map row_pitch spine_x spine_width pb_x sfuse_x sladder_x xref_x mirror

    lassign [sizes mirror.unit] w l nf
    if {$nf != 2} {
        error "a unit is drawn as two fingers that share their drain"
    }
    set type [model mirror.unit]
    set wf [expr {$w / double($nf)}]
    set positions [llength [lindex $unit_map 0]]
    set rows [llength $unit_map]
    set fingers [expr {2 * $positions + 2}]
    set pad_rise [pad_offset $wf $type]
    set ring_x [expr {[column 0 $fingers $l $fingers] + 1.15}]

    # The ring is 0.13 um tighter in y than the core's rings. Every pdiff must be within 15 um of an
    # n-tap (LU.3), and at the core's spacing the middle row's centre line is 15.03 um from both taps.
    set ring_y [expr {($rows - 1) / 2.0 * $row_pitch + $wf / 2.0 + 0.485 + 0.5}]

    # bus offsets in a row
    set vdd_offset 2.45
    set vdd_width 2.5
    set drain_width 1.0
    set offset(F) 0.35
    set offset(L) -1.15
    set offset(R) -2.75
    set riser(F) $sfuse_x
    set riser(L) $sladder_x
    set riser(R) $xref_x

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {(($rows - 1) / 2.0 - $r) * $row_pitch}]
        set pad_y [expr {$y + $pad_rise}]
        set vdd_y [expr {$y + $vdd_offset}]
        set row_map [lindex $unit_map $r]
        device xunits$r $type 0 $y w [format %g $wf] l $l nf $fingers guard 0

        # gates and drains
        set pb_vias {}
        foreach letter {F L R} { set drains($letter) {} }
        for {set m 0} {$m < $positions} {incr m} {
            set letter [lindex $row_map $m]
            set first [expr {2 * $m + 1}]
            set drain_x [column 0 $fingers $l [expr {2 * $m + 2}]]
            gate_strap 0 $pad_y $fingers $l $first [expr {$first + 1}]
            if {$letter eq "D"} {
                rect metal1 [expr {$drain_x - 0.115}] [expr {$y + $wf / 2.0 - 0.2}] [expr {$drain_x + 0.115}] $pad_y
                column_via $drain_x $vdd_y $vdd_width
                continue
            }
            set gate_x [gate 0 $fingers $l $first]
            via1 $gate_x $pad_y
            lappend pb_vias $gate_x
            lappend drains($letter) $drain_x
            column_via $drain_x [expr {$y + $offset($letter)}] $drain_width
        }

        # end dummies and sources
        dummy_tie 0 $y $wf $l $fingers $type west 1
        dummy_tie 0 $y $wf $l $fingers $type east 1
        for {set k 0} {$k <= $fingers} {incr k} {
            if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
                column_via [column 0 $fingers $l $k] $vdd_y $vdd_width
            }
        }

        # vdd bus, ring taps and spines
        set half [expr {$vdd_width / 2.0 - 0.2}]
        hwire metal2 $vdd_y [expr {-$spine_x - $spine_width / 2.0}] [expr {$spine_x + $spine_width / 2.0}] $vdd_width
        foreach side {-1 1} {
            set x [expr {$side * $ring_x}]
            via1_area [expr {$x - 0.13}] [expr {$vdd_y - $half}] [expr {$x + 0.13}] [expr {$vdd_y + $half}]
            set x [expr {$side * $spine_x}]
            via2_area [expr {$x - $spine_width / 2.0 + 0.25}] [expr {$vdd_y - $half}] \
                [expr {$x + $spine_width / 2.0 - 0.25}] [expr {$vdd_y + $half}]
        }

        # drain buses to their risers
        foreach letter {F L R} {
            if {$drains($letter) eq ""} { continue }
            set bus_y [expr {$y + $offset($letter)}]
            set xs [concat $drains($letter) $riser($letter)]
            hwire metal2 $bus_y [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $drain_width
            via2 $riser($letter) $bus_y
            if {![info exists mirror(top,$letter)]} { set mirror(top,$letter) $bus_y }
        }

        # pb line over the gate contacts
        hwire metal2 $pad_y [expr {[tcl::mathfunc::min {*}$pb_vias] - 0.3}] [expr {$pb_x + 0.3}] 0.4
        via2 $pb_x $pad_y
        if {$r == 0} { set mirror(pb_top) $pad_y }
    }

    # WELL RING ON VDD
    ring 0 0 [expr {2 * $ring_x}] [expr {2 * $ring_y}] n {l r}
    set mirror(bottom) [expr {-$ring_y}]
    set mirror(row_bottom_vdd) [expr {-($rows - 1) / 2.0 * $row_pitch + $vdd_offset}]
}


# CASCODES
# One row of two-finger devices, each with its drain on the outer columns and its source in the
# middle, the source track over the drain track. The fuse, ladder and reference groups each have
# their own pieces of both tracks. pco reaches the output cascodes' north gate contacts, and pc the
# reference cascode's south ones.
proc draw_cascodes {} {
    global cascode_order cascode_y cascode_pitch sfuse_x sladder_x xref_x ifuse_x ilad_x spine_x spine_width mirror

    lassign [sizes mirror.cascode] w l nf
    if {$nf != 2} {
        error "a cascode is drawn as two fingers with its drain on the outer columns"
    }
    set type [model mirror.cascode]
    set wf [expr {$w / double($nf)}]
    set count [llength $cascode_order]
    set pad_rise [pad_offset $wf $type]
    set source_y [expr {$cascode_y + 0.9}]
    set drain_y [expr {$cascode_y - 0.9}]
    set pco_y [expr {$cascode_y + $pad_rise}]
    set pc_y [expr {$cascode_y - $pad_rise}]
    set riser(F) $sfuse_x
    set riser(L) $sladder_x
    set riser(R) $xref_x

    for {set i 0} {$i < $count} {incr i} {
        set letter [lindex $cascode_order $i]
        set x [expr {($i - ($count - 1) / 2.0) * $cascode_pitch}]
        device xcascode$i $type $x $cascode_y w [format %g $wf] l $l nf 2 guard 0
        column_via [column $x 2 $l 0] $drain_y 1.0
        column_via $x $source_y 1.0
        column_via [column $x 2 $l 2] $drain_y 1.0
        if {$letter eq "R"} {
            gate_strap $x $pc_y 2 $l 0 1
            via1 [gate $x 2 $l 1] $pc_y
            set mirror(pc_west) [gate $x 2 $l 1]
        } else {
            gate_strap $x $pco_y 2 $l 0 1
            via1 [gate $x 2 $l 0] $pco_y
        }
        lappend xs($letter) $x
    }

    # tracks, a piece for each group
    foreach letter {F L R} {
        set west [tcl::mathfunc::min {*}$xs($letter)]
        set east [tcl::mathfunc::max {*}$xs($letter)]
        set source_west [expr {min($west, $riser($letter)) - 0.4}]
        set source_east [expr {max($east, $riser($letter)) + 0.4}]
        hwire metal2 $source_y $source_west $source_east 1.0
        via2 $riser($letter) $source_y
        hwire metal2 $drain_y [expr {$west - 1.19}] [expr {$east + 1.19}] 1.0
        set mirror(drain_east,$letter) [expr {$east + 1.19}]
    }
    set mirror(cascode_west) [expr {[tcl::mathfunc::min {*}$xs(F)] - 0.7}]

    # source risers from the array, output risers down
    foreach letter {F L R} {
        vwire metal3 $riser($letter) [expr {$mirror(top,$letter) + 0.3}] [expr {$source_y - 0.3}] 0.6
    }
    via2 $ifuse_x $drain_y
    via2 $ilad_x $drain_y

    # WELL RING ON VDD
    # Its n-well is joined to the array's, and its west side is strapped to the west spine.
    set ring_x [expr {($count - 1) / 2.0 * $cascode_pitch + [column 0 2 $l 2] + 1.145}]
    set ring_y [expr {$wf / 2.0 + 0.485 + 0.63}]
    ring 0 $cascode_y [expr {2 * $ring_x}] [expr {2 * $ring_y}] n {l r}
    set well_x [expr {$ring_x + 0.265}]
    rect nwell [expr {-$well_x}] [expr {$cascode_y + $ring_y}] $well_x $mirror(bottom)
    via1 [expr {-$ring_x}] $cascode_y
    hwire metal2 $cascode_y [expr {-$spine_x}] [expr {-$ring_x}] 0.4
    via2 [expr {-$spine_x}] $cascode_y

    set mirror(drain_y) $drain_y
    set mirror(pco_y) $pco_y
    set mirror(pc_y) $pc_y
}


# RESISTORS
# xbias stands straight east of the array, pb at its north head and pc at its south head, where the
# pc line from the reference cascode lands. xpin sits beside its south end, head to head on pc.
# Both are single generator segments, because each extra segment adds a head to the resistance.
proc draw_resistors {} {
    global resistor_x resistor_y pb_x mirror

    lassign [sizes mirror.xbias] w l segments
    lassign [sizes mirror.xpin] pin_w pin_l pin_segments
    if {$segments != 1 || $pin_segments != 1} {
        error "xbias and xpin are drawn as single segments"
    }
    set pitch [expr {$w + 0.48}]
    set head_inner [expr {$l / 2.0 - 0.08 + 0.025}]
    set head_outer [expr {$l / 2.0 - 0.08 + 2.13}]
    set pin_inner [expr {$pin_l / 2.0 - 0.08 + 0.025}]
    set pin_outer [expr {$pin_l / 2.0 - 0.08 + 2.13}]
    set pin_x [expr {$resistor_x + $pitch}]
    set pin_y [expr {$resistor_y - $head_outer - $pin_inner}]
    device xbias [model mirror.xbias] $resistor_x $resistor_y w $w l [format %g $l] nx 1 guard 0
    device xpin [model mirror.xpin] $pin_x $pin_y w $pin_w l [format %g $pin_l] nx 1 guard 0

    # heads
    set head_half [expr {$w / 2.0 - 0.05}]
    rect metal1 [expr {$resistor_x + $head_half}] [expr {$resistor_y - $head_outer}] \
        [expr {$pin_x - $head_half}] [expr {$resistor_y - $head_inner}]
    via1 $resistor_x $mirror(pc_y)
    set north_y [expr {$resistor_y + ($head_inner + $head_outer) / 2.0}]
    via1 $resistor_x $north_y
    vwire metal2 $resistor_x $mirror(pb_top) [expr {$north_y + 0.2}] 0.4
    hwire metal2 $mirror(pb_top) $pb_x [expr {$resistor_x + 0.2}] 0.4

    # iref from the south head of xpin
    # The head's centre is off Magic's 5 nm grid, so the via and its wire share a rounded y.
    set iref_y [expr {round(100 * ($pin_y - ($pin_inner + $pin_outer) / 2.0)) / 100.0}]
    via1 [expr {$pin_x - 0.3}] $iref_y
    hwire metal2 $iref_y [expr {$pin_x - 0.3}] [expr {$pin_x + 0.3}] 0.4
    via2 [expr {$pin_x + 0.3}] $iref_y
    set mirror(iref_x) [expr {$pin_x + 0.3}]
    set mirror(iref_y) $iref_y

    # SUBSTRATE RING ON VSS
    set west [expr {$resistor_x - $w / 2.0 - 0.9}]
    set east [expr {$pin_x + $pin_w / 2.0 + 0.9}]
    set north [expr {$resistor_y + $l / 2.0 + 2.08 + 1.0}]
    set south [expr {$pin_y - $pin_l / 2.0 - 2.08 - 1.0}]
    ring [expr {($west + $east) / 2.0}] [expr {($north + $south) / 2.0}] [expr {$east - $west}] \
        [expr {$north - $south}] p {l r}
    set mirror(resistor_ring_east) $east
}


# EN GATING
# One row of pfets over one row of nfets, a device to a slot, as the core's latch. Sources and
# drains leave their devices sideways on metal1 and run vertically to the metal2 tracks between the
# rows, which line up with the cascode row's pco, pb and pc lines. vdd runs over the pfet ring and
# vss under the nfet ring. Gates leave through the contact that faces the other row.
# Slot: pfet {name west gate east}, nfet {name west gate east}
set gating_slots {
    {{xinvp      vdd  en  enb}  {xinvn      vss  en  enb}}
    {{xoff       vdd  en  pco}  {xpassn     pc   en  pco}}
    {{xpassp     pco  enb pc }  {}}
    {{xtailpassp pb   enb pt }  {xtailpassn pb   en  pt }}
    {{xtailoff   pt   en  vdd}  {}}
}

proc draw_gating {} {
    global gating_slots gating_x gating_pitch gating_vdd_x en_x pt_x vss_x pb_x pc_x mirror

    # TRACKS
    set track(pco) $mirror(pco_y)
    set track(enb) [expr {$mirror(pco_y) - 1.0}]
    set track(pt) [expr {$mirror(drain_y) + 1.2}]
    set track(pb) $mirror(drain_y)
    set track(pc) $mirror(pc_y)
    set track(en) [expr {$mirror(pc_y) - 0.98}]

    # ROWS
    set reach(p) 0
    set reach(n) 0
    foreach entry $gating_slots {
        foreach spec $entry row {p n} {
            if {$spec eq ""} { continue }
            lassign [sizes mirror.[lindex $spec 0]] w
            set contact [expr {[pad_offset $w [model mirror.[lindex $spec 0]]] + 0.165}]
            set reach($row) [expr {max($reach($row), $contact)}]
        }
    }
    set ring_p [expr {$reach(p) + 0.615}]
    set ring_n [expr {$reach(n) + 0.56}]
    set y_p [expr {$track(pco) + 0.8 + $ring_p}]
    set y_n [expr {$track(en) - 0.8 - $ring_n}]
    set track(vdd) [expr {$y_p + $ring_p + 0.8}]
    set track(vss) [expr {$y_n - $ring_n - 0.9}]
    set row_y(p) $y_p
    set row_y(n) $y_n
    set slots [llength $gating_slots]
    for {set j 0} {$j < $slots} {incr j} {
        set x($j) [expr {$gating_x + $j * $gating_pitch}]
    }

    # DEVICES
    for {set j 0} {$j < $slots} {incr j} {
        foreach spec [lindex $gating_slots $j] row {p n} {
            if {$spec eq ""} {
                foreach part {west gate east} { set net($j,$row,$part) "" }
                continue
            }
            lassign $spec name net($j,$row,west) net($j,$row,gate) net($j,$row,east)
            set pad($j,$row) [row_device $name mirror.$name $x($j) $row_y($row) $row]
            set strip [expr {[pitch [lindex [sizes mirror.$name] 1]] / 2.0}]
            hwire metal1 $row_y($row) [expr {$x($j) - $strip}] [expr {$x($j) - 0.85}] 0.26
            hwire metal1 $row_y($row) [expr {$x($j) + $strip}] [expr {$x($j) + 0.85}] 0.26
        }
    }

    # LINES TO TRACKS
    # A pfet line runs down and an nfet line up, and where both rows meet one net at one place a
    # single line joins them. Two lines of different nets at one place must not overlap, so the
    # pfet's track has to be the higher one.
    set extent [dict create]
    for {set j 0} {$j < $slots} {incr j} {
        foreach part {west gate east} line_x [list [expr {$x($j) - 0.85}] $x($j) [expr {$x($j) + 0.85}]] {
            set p_net $net($j,p,$part)
            set n_net $net($j,n,$part)
            if {$part eq "gate"} {
                set p_start [expr {$p_net ne "" ? $pad($j,p) : ""}]
                set n_start [expr {$n_net ne "" ? $pad($j,n) : ""}]
            } else {
                set p_start $row_y(p)
                set n_start $row_y(n)
            }
            if {$p_net ne "" && $p_net eq $n_net} {
                vwire metal1 $line_x $p_start $n_start 0.26
                via1 $line_x $track($p_net)
                dict lappend extent $p_net $line_x
                continue
            }
            if {$p_net ni {"" vdd} && $n_net ni {"" vss} && $track($p_net) <= $track($n_net)} {
                error "gating slot $j: the $part lines of $p_net and $n_net would overlap"
            }
            if {$p_net ne ""} {
                vwire metal1 $line_x $p_start $track($p_net) 0.26
                via1 $line_x $track($p_net)
                dict lappend extent $p_net $line_x
            }
            if {$n_net ne ""} {
                vwire metal1 $line_x $n_start $track($n_net) 0.26
                via1 $line_x $track($n_net)
                dict lappend extent $n_net $line_x
            }
        }
    }

    # RINGS
    lassign [row_rings $x(0) $x([expr {$slots - 1}]) $y_p $ring_p $y_n $ring_n $track(vdd) $track(vss)] west east
    dict lappend extent vdd $west $east $gating_vdd_x
    dict lappend extent vss $west $east $vss_x

    # TRACKS AND EXITS
    # pco, pb and pc continue west to the cascode row, en and pt go down to their pads.
    dict lappend extent pco $mirror(cascode_west)
    dict lappend extent pb $mirror(drain_east,R) $pb_x
    dict lappend extent pc $mirror(pc_west) $pc_x
    dict lappend extent en $en_x
    dict lappend extent pt $pt_x
    dict for {track_net xs} $extent {
        set width [expr {$track_net eq "pb" ? 1.0 : ($track_net in {vdd vss} ? 0.6 : 0.4)}]
        hwire metal2 $track($track_net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $width
    }
    via2 $gating_vdd_x $track(vdd)
    via2 $en_x $track(en)
    via2 $pt_x $track(pt)
    via2 $pb_x $track(pb)
    via2 $pc_x $track(pc)
    set mirror(track,en) $track(en)
    set mirror(track,pt) $track(pt)
    set mirror(track,vdd) $track(vdd)
    set mirror(track,vss) $track(vss)
    set mirror(track,pc) $track(pc)
}


# SUPPLIES AND PADS
# vdd and vss are metal3 straps across the whole block, and every other port but pb is a metal3
# pad on the south edge, so that the macro lands its vias on them. Both reach the outline of all
# else drawn, found from the cell's bounding box.
proc draw_ports {} {
    global spine_x spine_width pb_x ifuse_x ilad_x pc_x gating_vdd_x en_x pt_x vss_x cascode_y
    global vdd_strap_y vss_strap_y strap_width pad_size mirror

    # RISERS
    foreach x [list [expr {-$spine_x}] $spine_x] bottom [list $cascode_y $mirror(row_bottom_vdd)] {
        vwire metal3 $x [expr {$bottom - 1.0}] [expr {$vdd_strap_y + $strap_width / 2.0}] $spine_width
    }
    vwire metal3 $pb_x [expr {$mirror(drain_y) - 0.3}] [expr {$mirror(pb_top) + 0.3}] 0.6
    vwire metal3 $gating_vdd_x [expr {$mirror(track,vdd) - 0.3}] $vdd_strap_y 0.6
    via2 $gating_vdd_x $vdd_strap_y
    vwire metal2 $vss_x $mirror(track,vss) $vss_strap_y 0.6
    via2 $vss_x $vss_strap_y

    # resistor ring to the vss riser
    via1 $mirror(resistor_ring_east) 0
    hwire metal2 0 $mirror(resistor_ring_east) $vss_x 0.4

    # OUTLINE
    select top cell
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    select top cell
    lassign [box values] west south east north
    select clear
    set west [expr {$west / double($per_um) - 0.3}]
    set south [expr {$south / double($per_um) - 0.3}]
    set east [expr {$east / double($per_um) + 0.3}]

    # STRAPS
    foreach strap_y [list $vdd_strap_y $vss_strap_y] {
        hwire metal3 $strap_y $west $east $strap_width
    }

    # PADS
    set top [expr {$south + $pad_size}]
    set centre [expr {$south + $pad_size / 2.0}]
    set pads [list \
        ifuse $ifuse_x $mirror(drain_y) \
        ilad $ilad_x $mirror(drain_y) \
        pc $pc_x $mirror(track,pc) \
        iref $mirror(iref_x) $mirror(iref_y) \
        en $en_x $mirror(track,en) \
        pt $pt_x $mirror(track,pt)]
    foreach {name x start_y} $pads {
        vwire metal3 $x $top [expr {$start_y + 0.3}] 0.6
        set half [expr {$pad_size / 2.0}]
        rect metal3 [expr {$x - $half}] $south [expr {$x + $half}] $top
        set place($name) [list $x $centre]
    }

    # PINS
    # in the schematic's port order
    pin vdd metal3 [expr {$west + 1.0}] $vdd_strap_y
    pin vss metal3 [expr {$west + 1.0}] $vss_strap_y
    foreach name {iref en ifuse ilad} {
        pin $name metal3 {*}$place($name)
    }
    pin pb metal2 [expr {$pb_x - 1.0}] $mirror(drain_y)
    foreach name {pc pt} {
        pin $name metal3 {*}$place($name)
    }

    # bounding box and pad centres for the macro
    select top cell
    lassign [box values] west south east north
    select clear
    puts [format "fs_mirror: bounding box %.3f %.3f %.3f %.3f um" [expr {$west / double($per_um)}] \
        [expr {$south / double($per_um)}] [expr {$east / double($per_um)}] [expr {$north / double($per_um)}]]
    foreach name {ifuse ilad pc iref en pt} {
        puts [format "fs_mirror: pad %s metal3 centre %.3f %.3f um" $name {*}$place($name)]
    }
}


# DRAW
proc draw_mirror {} {
    draw_units
    draw_cascodes
    draw_resistors
    draw_gating
    draw_ports
}

draw_or_exit fs_mirror draw_mirror
write_cell fs_mirror
quit -noprompt
