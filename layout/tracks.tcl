# Procedures shared by the switched-capacitor blocks drawn around an OTA cell: a device row of
# switches whose terminals rise to met3 tracks, capacitor arrays, bootstrapped switch cells and
# the OTA's port columns. Lengths are in um on a 5 nm grid.

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# vias with their metal pads
proc via1 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

# Routing state of the cell being drawn
# pins: net x y side, where side "below" rises on met2 and "above" drops on met4
proc routing_reset {} {
    global pins
    set pins {}
}

proc pin {net x y side} {
    global pins
    lappend pins [list $net $x $y $side]
}

# instance bounding box in um
proc inst_box {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# place an instance so that its bounding box has its top at top and its left edge at left
proc put {name left top} {
    lassign [inst_box $name] x1 y1 x2 y2
    select cell $name
    move to [u $left] [u [expr {$top - ($y2 - $y1)}]]
    select clear
    return [inst_box $name]
}

# MOS devices
# The generator draws a guard ring with metal on its top side only, so abutted
# devices share one met1 body rail. Source and drain pads step outwards from the
# contact strips so that the gate column fits between them.
proc mos {name kind w l left top s g d} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p topc 1
    dict set p botc 0
    dict set p viagb 0
    dict set p viagt 100
    box values [u $left] [u $top] [u $left] [u $top]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    lassign [put $name $left $top] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {[string match p* $kind]} {
        set gate_y [expr {$top - 0.78}]
        set strip_top [expr {$top - 1.10}]
    } else {
        set gate_y [expr {$top - 0.775}]
        set strip_top [expr {$top - 1.05}]
    }
    set strip_x [expr {$l / 2.0 + 0.145}]
    set pad_x [expr {$strip_x + 0.30}]
    set pad_y [expr {$strip_top - min($w, 1.0) / 2.0}]

    rect metal1 [expr {$xc - 0.16}] [expr {$gate_y - 0.13}] [expr {$xc + 0.16}] [expr {$gate_y + 0.13}]
    square via1 $xc $gate_y 0.13
    square metal2 $xc $gate_y 0.16
    pin $g $xc $gate_y below

    foreach {net sign} [list $s -1 $d 1] {
        set xs [expr {$xc + $sign * $strip_x}]
        set xp [expr {$xc + $sign * $pad_x}]
        rect metal1 $xs [expr {$pad_y - 0.16}] $xp [expr {$pad_y + 0.16}]
        via1 $xp $pad_y
        pin $net $xp $pad_y below
    }
    return [list $x1 $y1 $x2 $y2]
}

# A row group: devices of one kind and one body net, abutted on their guard rings
# spec: list of {name w l s g d}
proc group {kind body left top spec} {
    set x [expr {$left + 0.8}]
    set first $x
    foreach dev $spec {
        lassign $dev name w l s g d
        lassign [mos $name $kind $w $l $x $top $s $g $d] x1 y1 x2 y2
        # Neighbouring rings are kept 0.33 um apart: merged rings would put
        # their contacts too close.
        set x [expr {$x2 - 0.265 + 0.5 - 0.265}]
    }
    set rail_y [expr {$top - 0.265}]
    rect metal1 [expr {$first - 0.75}] [expr {$rail_y - 0.16}] [expr {$x - 0.5}] [expr {$rail_y + 0.16}]
    via1 [expr {$first - 0.45}] $rail_y
    pin $body [expr {$first - 0.45}] $rail_y below
    return [expr {$x + 0.03}]
}

# MIM capacitor with both plates brought up to met2 above its top edge
# The top plate is met4 over capm and the bottom plate is met3 with a met4 strip
# on its right, so both rise on met4 and step down to met2 outside the plate.
# With flip the cell is mirrored, so the bottom plate's strip is on its left and the
# top plate rises to the right of it. A shield net gets a met2 column of its own
# between the two risers, up to its track.
proc mim {name w l left top plus minus {flip 0} {shield {}}} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box values [u $left] [u $top] [u $left] [u $top]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    lassign [put $name $left $top] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set x_top [expr {$x2 - 1.66 - $w / 2.0}]
    set x_bottom [expr {$x2 - 0.26}]
    if {$flip} {
        select cell $name
        sideways
        select clear
        lassign [put $name $left $top] x1 y1 x2 y2
        set x_top [expr {$x1 + 1.66 + $w / 2.0}]
        set x_bottom [expr {$x1 + 0.26}]
    }
    # capm must keep 1.34 um from met3 of other nets
    set y_stack [expr {$top + 1.5}]
    rect metal4 [expr {$x_top - 0.2}] [expr {$yc + $l / 2.0 - 0.4}] [expr {$x_top + 0.2}] $y_stack
    rect metal4 [expr {$x_bottom - 0.2}] [expr {$yc + $l / 2.0}] [expr {$x_bottom + 0.2}] $y_stack
    foreach x [list $x_top $x_bottom] net [list $plus $minus] {
        via3 $x $y_stack
        square metal3 $x $y_stack 0.25
        via2 $x $y_stack
        pin $net $x $y_stack below
    }
    if {$shield ne {}} {
        pin $shield [expr {($x_top + $x_bottom) / 2.0}] $y_stack below
    }
    return [list $x1 $y1 $x2 [expr {$y_stack + 0.2}]]
}

# Tracks
# Each net gets one met3 piece spanning its pins. Pieces share a track when they
# do not overlap (left-edge packing), and tracks start at base. The quiet nets
# come last, each on a track of its own with an empty one below it, to keep the
# clocks off them. The first nets are packed before all others, so that nets which
# must sit at the same height on both sides, such as the resonator's bottom plates,
# share the lowest track.
proc route {base {ports {}} {quiet {}} {first {}}} {
    global pins track_y track_span
    array unset track_y
    array unset track_span
    set span [dict create]
    foreach p $pins {
        lassign $p net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }

    # pins must keep a column of their own
    set xs [lsort -real -index 1 [lsearch -all -inline -index 3 $pins below]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {[lindex $b 1] - [lindex $a 1] < 0.5} {
            error "met2 columns too close: $a $b"
        }
    }

    set order [lsort -real -index 1 [lmap n [dict keys $span] {list $n {*}[dict get $span $n]}]]
    set order [concat [lmap n $first {list $n {*}[dict get $span $n]}] \
        [lsearch -all -inline -not -regexp $order "^([join [concat $quiet $first] |]) "] \
        [lmap n $quiet {list $n {*}[dict get $span $n]}]]
    set ends {}
    foreach item $order {
        lassign $item net a b
        set a [expr {$a - 0.3}]
        set b [expr {$b + 0.3}]
        if {$net in $quiet} {
            lappend ends 1e9 $b
            set k [expr {[llength $ends] - 1}]
        } else {
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.5} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        }
        set y [expr {$base + 0.2 + 0.8 * $k}]
        set track_y($net) $y
        set track_span($net) [list $a $b]
        rect metal3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
    }

    foreach p $pins {
        lassign $p net x y side
        set ty $track_y($net)
        if {$side eq "below"} {
            rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $ty
            via2 $x $ty
        }
    }
    set top [expr {$base + 0.8 * [llength $ends] + 0.4}]

    # ports leaving upwards on met2, for a subcell
    set exits {}
    foreach net $ports {
        lassign $track_span($net) a b
        set x [expr {$b - 0.3}]
        rect metal2 [expr {$x - 0.16}] $track_y($net) [expr {$x + 0.16}] $top
        lappend exits $net $x
    }
    return [list $top $exits]
}

# Bootstrapped switch
# Its own cell with the ports in, out, clock, vdda and vss leaving upwards on met2.
# Every fF on boot and top takes from the gate's boost, so the devices on boot stand
# together and boot and top get the two lowest tracks. Their risers then cross no
# other track, and boot's only neighbour is top, which it follows in the on phase.
proc switch_boot {cell wmain} {
    routing_reset
    load $cell
    snap internal
    set top 4.0
    set wmin [expr {max(0.42, 0.5 * $wmain)}]
    set x [group pfet_01v8 vdda 0 $top [list \
        [list xmcp 1 0.15 vdda clock clockb]]]
    set x [group nfet_01v8 vss [expr {$x + 2.0}] $top [list \
        [list xmcn 0.5 0.15 vss clock clockb] \
        [list xmbot 0.5 0.15 vss clockb bottom] \
        [list xmoff 0.5 0.15 vss clockb mid] \
        [list xmctl 0.5 0.15 bottom clock ctl] \
        [list xmoffc 0.5 0.15 mid vdda boot] \
        [list xmin $wmin 0.15 bottom boot in] \
        [list xmain $wmain 0.15 in boot out]]]
    set x [group pfet_01v8 top [expr {$x + 2.0}] $top [list \
        [list xmtop 0.5 0.15 vdda boot top] \
        [list xmctlh 0.5 0.5 top boot ctl] \
        [list xmgate 0.5 0.15 boot ctl top]]]
    # 12 um square for 0.3 pF against the wiring, as in the cell's schematic
    lassign [mim xcb 12 12 [expr {$x + 1.5}] $top top bottom] x1 y1 x2
    foreach net {in out clock vdda vss} {
        pin $net [expr {$x2 + 1.0}] $top below
        set x2 [expr {$x2 + 0.8}]
    }
    lassign [route [expr {$top + 2.2}] {in out clock vdda vss} {} {boot top}] height exits
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    select clear
    save $cell
    return [list $height $exits $x1 $y1 $x2]
}


# met4 drops from the blocks above the tracks; y may name a height set later
proc drop {heights} {
    global pins track_y
    foreach p $pins {
        lassign $p net x y side
        if {$side ne "above"} continue
        if {[dict exists $heights $y]} { set y [dict get $heights $y] }
        set ty $track_y($net)
        rect metal4 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] $y
        via3 $x $ty
    }
}


# Capacitor array
# A 4 x 4 common-centroid square inside a ring of dummies tied to vss. The pattern
# names a kind for every place, and array_nets gives each kind its instance prefix,
# top and bottom plate and, if it is not the slot's size, its own width or one width
# for each of its units in the order they are placed, row by row. The channel
# above a row carries that row's nets on met3 out to met4 spines on either side.
# A net with a spine on both sides goes to the nearer one, and an entry of
# array_tracks may then list one net of each side to share that track.
# A net in array_numbered is one a unit, suffixed with the unit's index, and
# needs one unit of its kind in every row. With array_mirror the units of the
# right half are drawn mirrored, so both halves reach their tracks alike.
set array_numbered {}
set array_mirror 0
set array_gap 1.5
set spine_pitch 2.0

# capm keeps 1.34 um from unrelated met3, which sets the gaps and channels
proc array_setup {unit channel} {
    global array_unit unit_w unit_h array_pitch_x array_channel
    set array_unit $unit
    set unit_w [expr {$unit + 1.86}]
    set unit_h [expr {$unit + 0.4}]
    set array_pitch_x [expr {$unit_w + 1.44}]
    set array_channel $channel
}

proc array_spines {} {
    global array_left_spines array_right_spines
    return [expr {max([llength $array_left_spines], [llength $array_right_spines])}]
}

proc array_x0 {left} { return [expr {$left + 2.0 + [array_spines] * $::spine_pitch}] }
proc array_width {} {
    global unit_w array_pitch_x
    return [expr {2 * (2.0 + [array_spines] * $::spine_pitch) + 5 * $array_pitch_x + $unit_w}]
}

proc array_spine_x {left side j} {
    global unit_w array_pitch_x spine_pitch
    set x0 [array_x0 $left]
    if {$side eq "left"} { return [expr {$x0 - 2.0 - $j * $spine_pitch}] }
    return [expr {$x0 + 5 * $array_pitch_x + $unit_w + 2.0 + $j * $spine_pitch}]
}

# pins that the array drops onto the tracks
proc array_pins {left} {
    global array_left_spines array_right_spines unit_w array_unit
    set j 0
    foreach net $array_left_spines { pin $net [array_spine_x $left left $j] array above; incr j }
    set j 0
    foreach net $array_right_spines { pin $net [array_spine_x $left right $j] array above; incr j }
    pin vss [expr {[array_x0 $left] + $unit_w / 2.0 + $array_unit / 2.0 + 0.67}] array_dummy above
}

# track of a net in the channel, where an entry may list several nets
proc array_track {net} {
    global array_tracks
    set k [lsearch $array_tracks $net]
    if {$k < 0} {
        set k [lsearch -exact [lmap nets $array_tracks {expr {$net in $nets}}] 1]
    }
    return $k
}

proc cap_array {left bottom} {
    global array_pattern array_nets array_tracks array_left_spines array_right_spines array_numbered array_mirror
    global array_unit unit_w unit_h array_pitch_x array_gap array_channel
    set x0 [array_x0 $left]

    set rows_y [list [expr {$bottom + $unit_h / 2.0}]]
    set y [expr {$bottom + 1.5 * $unit_h + $array_gap}]
    for {set row 1} {$row < 6} {incr row} {
        lappend rows_y $y
        set y [expr {$y + $unit_h + $array_channel}]
    }

    # units
    set spine_top [dict create]
    set reach [dict create]
    set count [dict create]
    for {set row 0} {$row < 6} {incr row} {
        set yc [lindex $rows_y $row]
        set track0 [expr {$yc + $unit_h / 2.0 + 1.5}]
        for {set col 0} {$col < 6} {incr col} {
            set xc [expr {$x0 + $unit_w / 2.0 + $col * $array_pitch_x}]
            set dummy [expr {$row == 0 || $row == 5 || $col == 0 || $col == 5}]
            set w $array_unit
            if {$dummy} {
                set name xcdummy${row}$col
            } else {
                set kind [lindex $array_pattern [expr {$row - 1}] [expr {$col - 1}]]
                lassign [dict get $array_nets $kind] prefix top_net bottom_net own
                dict incr count $kind
                set index [expr {[dict get $count $kind] - 1}]
                if {$own ne {}} { set w [lindex $own [expr {min($index, [llength $own] - 1)}]] }
                set name $prefix$index
            }
            set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set p w $w
            dict set p l $w
            box values [u $xc] [u $yc] [u $xc] [u $yc]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
            put $name [expr {$xc - ($w + 1.86) / 2.0}] [expr {$yc + ($w + 0.4) / 2.0}]
            set x_top [expr {$xc - 0.73}]
            set x_bottom [expr {$xc + $w / 2.0 + 0.67}]
            if {$array_mirror && !$dummy && $col > 2} {
                select cell $name
                sideways
                select clear
                put $name [expr {$xc - ($w + 1.86) / 2.0}] [expr {$yc + ($w + 0.4) / 2.0}]
                set x_top [expr {$xc + 0.73}]
                set x_bottom [expr {$xc - $w / 2.0 - 0.67}]
            }

            if {$dummy} {
                # top plate tied to the bottom plate's strip, and on to the next dummy
                rect metal4 [expr {$xc + $w / 2.0 - 1.6}] [expr {$yc - 0.5}] [expr {$x_bottom + 0.18}] [expr {$yc + 0.5}]
                if {($row == 0 || $row == 5) && $col < 5} {
                    rect metal4 [expr {$x_bottom - 0.27}] [expr {$yc - 0.5}] [expr {$xc + $array_pitch_x - $w / 2.0 - 0.3}] [expr {$yc + 0.5}]
                }
                if {($col == 0 || $col == 5) && $row < 5} {
                    rect metal4 [expr {$x_bottom - 0.24}] $yc [expr {$x_bottom + 0.24}] [lindex $rows_y [expr {$row + 1}]]
                }
                continue
            }

            # stubs up into the channel, top plate and bottom plate
            set r [expr {$row - 1}]
            foreach x [list $x_top $x_bottom] net [list $top_net $bottom_net] start {0.6 0.1} {
                set k [array_track $net]
                set ty [expr {$track0 + 0.8 * $k}]
                rect metal4 [expr {$x - 0.2}] [expr {$yc + $w / 2.0 - $start}] [expr {$x + 0.2}] $ty
                via3 $x $ty
                if {$net in $array_numbered} { set net $net$index }
                dict lappend reach $r,$net $x
            }
        }
    }

    # channel tracks out to the spines
    set y_bottom $bottom
    set x_middle [expr {$x0 + (5 * $array_pitch_x + $unit_w) / 2.0}]
    for {set r 0} {$r < 4} {incr r} {
        set track0 [expr {[lindex $rows_y [expr {$r + 1}]] + $unit_h / 2.0 + 1.5}]
        foreach net [concat {*}$array_tracks] {
            set ty [expr {$track0 + 0.8 * [array_track $net]}]
            if {$net in $array_numbered} { set net $net$r }
            if {![dict exists $reach $r,$net]} continue
            set xs [dict get $reach $r,$net]
            set j [lsearch $array_left_spines $net]
            if {[lsearch $array_right_spines $net] >= 0 && [tcl::mathfunc::min {*}$xs] > $x_middle} { set j -1 }
            if {$j >= 0} {
                set xspine [array_spine_x $left left $j]
                rect metal3 $xspine [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
            } else {
                set j [lsearch $array_right_spines $net]
                set xspine [array_spine_x $left right $j]
                rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] $xspine [expr {$ty + 0.2}]
            }
            via3 $xspine $ty
            if {![dict exists $spine_top $xspine] || [dict get $spine_top $xspine] < $ty} {
                dict set spine_top $xspine $ty
            }
        }
    }
    dict for {x ty} $spine_top {
        rect metal4 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] $ty
    }
    return [lindex $rows_y 5]
}

# Common-mode loop, its bank nets prefixed with the instance name
proc cmfb_row {x top outp outn} {
    set x [group pfet_01v8 vdda [expr {$x + 2.0}] $top {
        {xcmfb_xmrp 10 2 vdda pbias xcmfb_rdrn}
    }]
    set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $top [list \
        {xcmfb_xmrpc 16 1 xcmfb_rdrn pcas xcmfb_ncmref} \
        {xcmfb_xtg1_xmp 3 0.35 xcmfb_tap ph1b vcm} {xcmfb_xtg2_xmp 3 0.35 xcmfb_tan ph1b vcm} \
        [list xcmfb_xtg3_xmp 3 0.35 xcmfb_tap ph2b $outp] [list xcmfb_xtg4_xmp 3 0.35 xcmfb_tan ph2b $outn] \
        {xcmfb_xtg5_xmp 3 0.35 xcmfb_tbp ph2b vcm} {xcmfb_xtg6_xmp 3 0.35 xcmfb_tbn ph2b vcm} \
        [list xcmfb_xtg7_xmp 3 0.35 xcmfb_tbp ph1b $outp] [list xcmfb_xtg8_xmp 3 0.35 xcmfb_tbn ph1b $outn] \
    ]]
    set x [group nfet_01v8 vss [expr {$x + 2.0}] $top {
        {xcmfb_xmrn 10 2 vss xcmfb_ncmref xcmfb_ncmref}
    }]
    set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $top [list \
        {xcmfb_xmr1 1.5 0.15 xcmfb_ncmref ph1 xcmfb_bap} {xcmfb_xmr2 1.5 0.15 xcmfb_ncmref ph1 xcmfb_ban} \
        {xcmfb_xmf1 1.5 0.15 cmfb ph2 xcmfb_bap} {xcmfb_xmf2 1.5 0.15 cmfb ph2 xcmfb_ban} \
        {xcmfb_xmr3 1.5 0.15 xcmfb_ncmref ph2 xcmfb_bbp} {xcmfb_xmr4 1.5 0.15 xcmfb_ncmref ph2 xcmfb_bbn} \
        {xcmfb_xmf3 1.5 0.15 cmfb ph1 xcmfb_bbp} {xcmfb_xmf4 1.5 0.15 cmfb ph1 xcmfb_bbn} \
        {xcmfb_xtg1_xmn 3 0.15 xcmfb_tap ph1 vcm} {xcmfb_xtg2_xmn 3 0.15 xcmfb_tan ph1 vcm} \
        [list xcmfb_xtg3_xmn 3 0.15 xcmfb_tap ph2 $outp] [list xcmfb_xtg4_xmn 3 0.15 xcmfb_tan ph2 $outn] \
        {xcmfb_xtg5_xmn 3 0.15 xcmfb_tbp ph2 vcm} {xcmfb_xtg6_xmn 3 0.15 xcmfb_tbn ph2 vcm} \
        [list xcmfb_xtg7_xmn 3 0.15 xcmfb_tbp ph1 $outp] [list xcmfb_xtg8_xmn 3 0.15 xcmfb_tbn ph1 $outn] \
    ]]
    foreach {name w plus minus} [list \
        xcmfb_xcref 15 xcmfb_ncmref vss \
        xcmfb_xccp 7.1 $outp cmfb \
        xcmfb_xccn 7.1 $outn cmfb \
        xcmfb_xcap 8.7 xcmfb_tap xcmfb_bap \
        xcmfb_xcan 8.7 xcmfb_tan xcmfb_ban \
        xcmfb_xcbp 8.7 xcmfb_tbp xcmfb_bbp \
        xcmfb_xcbn 8.7 xcmfb_tbn xcmfb_bbn \
    ] {
        lassign [mim $name $w $w [expr {$x + 2.0}] $top $plus $minus] x1 y1 x
    }
    return $x
}

# OTA cell
# It is read from its GDS, which its own script writes in one piece, and kept
# read-only so that it is written back unchanged. It must come in before any
# device is generated, so that the generator never reuses one of its cell names.
proc ota_read {block cell} {
    global ota_found
    file delete -force $block.gds
    set ota_found [file exists $cell.gds]
    if {!$ota_found} {
        puts stderr "$block: $cell.gds is missing, so the block is drawn without its OTA"
        return
    }
    gds readonly true
    gds read $cell.gds
    gds readonly false
}

# OTA ports, found from the labels of the OTA cell
# Every port steps out sideways on met3 to a column of its own beside the array
# and drops on met4. A label along a whole edge is a supply rail, and vss leaves
# from its left end, vdda from its right end.
# Columns run the height of the array, so they are 2.5 um apart and the
# summing nodes, outputs and cmfb have quiet neighbours.
proc ota_pins {block cell} {
    global ota_found ota_ports ota_drops ota_left ota_w centre
    global array_left array_right columns_left columns_right
    set ota_drops [dict create]
    set columns_left $array_left
    set columns_right $array_right
    if {!$ota_found} return
    set ota_labels [dict create]
    load $cell
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] ota_x1 ota_y1 ota_x2 ota_y2
    set ota_w [expr {$ota_x2 - $ota_x1}]
    foreach {port net} $ota_ports {
        findlabel $port
        lassign [lmap v [box values] {expr {$v / 200.0}}] lx1 ly1 lx2 ly2
        set lx1 [expr {$lx1 - $ota_x1}]
        set lx2 [expr {$lx2 - $ota_x1}]
        set ly [expr {($ly1 + $ly2) / 2.0 - $ota_y1}]
        if {$lx2 - $lx1 > 10.0} {
            if {$port eq "vss"} { set lx2 [expr {$lx1 + 0.5}] } else { set lx1 [expr {$lx2 - 0.5}] }
        }
        dict set ota_labels $port [list [expr {($lx1 + $lx2) / 2.0}] $ly]
    }
    load $block
    snap internal

    set ota_left [expr {$centre - $ota_w / 2.0}]
    set j [dict create left 0 right 0]
    foreach port {inp inn ncas pcas outp outn nbias vdda pbias vss cmfb} {
        lassign [dict get $ota_labels $port] lx ly
        set net [dict get $ota_ports $port]
        set x [expr {$ota_left + $lx}]
        set side [expr {$lx < $ota_w / 2.0 ? "left" : "right"}]
        set step [expr {2.0 + 2.5 * [dict get $j $side]}]
        dict incr j $side
        if {$side eq "left"} {
            set column [expr {min($array_left, $ota_left) - $step}]
            set columns_left $column
        } else {
            set column [expr {max($array_right, $ota_left + $ota_w) + $step}]
            set columns_right $column
        }
        dict set ota_drops $port [list $x $ly $column]
        pin $net $column ota_$port above
    }
}

# switch_boot staircases
# Each cell is turned upside down so that its ports leave downwards, and each
# step up moves 5 um away from the array so that the ports of the upper cells
# drop clear of the cells below. A step is {name cell in out clock}, from the
# bottom up, and the right side is the mirror image of the left.
set boot_step 5.0
set boot_gap 1.5
proc boot_pins {left_steps right_steps} {
    global boot_size boot_step boots columns_left columns_right
    set boots {}
    foreach side {left right} steps [list $left_steps $right_steps] {
        set i 0
        set last_step [expr {[llength $steps] - 1}]
        foreach step $steps {
            lassign $step name cell in out clock
            lassign [dict get $boot_size $cell] height exits x1 y1 x2
            set width [expr {$x2 - $x1}]
            set last [expr {[lindex $exits end] - $x1}]
            if {$side eq "left"} {
                set left [expr {$columns_left - 2.0 - ($last_step - $i) * $boot_step - $last}]
            } else {
                set left [expr {$columns_right + 2.0 + ($last_step - $i) * $boot_step - ($width - $last)}]
            }
            foreach {port x} $exits {
                set net [dict get [list in $in out $out clock $clock vdda vdda vss vss] $port]
                set x [expr {$x - $x1}]
                if {$side eq "right"} { set x [expr {$width - $x}] }
                pin $net [expr {$left + $x}] boot_$name above
            }
            lappend boots $name $cell $side $left $i
            incr i
        }
    }
}

proc boot_place {bottom0} {
    global boot_size boot_gap boots heights
    foreach {name cell side left i} $boots {
        lassign [dict get $boot_size $cell] height exits x1 y1 x2
        set bottom [expr {$bottom0 + $i * ($height - $y1 + $boot_gap)}]
        box values [u $left] [u $bottom] [u $left] [u $bottom]
        getcell $cell
        identify $name
        select cell $name
        upsidedown
        if {$side eq "right"} { sideways }
        move to [u $left] [u $bottom]
        select clear
        foreach {port x} $exits {
            set x [expr {$x - $x1}]
            if {$side eq "right"} { set x [expr {$x2 - $x1 - $x}] }
            set x [expr {$left + $x}]
            set y [expr {$bottom + 0.25}]
            via2 $x $y
            via3 $x $y
            square metal3 $x $y 0.25
        }
        dict set heights boot_$name [expr {$bottom + 0.25}]
    }
}

proc ota_place {cell bottom} {
    global ota_found ota_ports ota_drops ota_left heights
    if {!$ota_found} return
    box values [u $ota_left] [u $bottom] [u $ota_left] [u $bottom]
    getcell $cell
    identify xota
    select cell xota
    move to [u $ota_left] [u $bottom]
    select clear
    foreach {port net} $ota_ports {
        lassign [dict get $ota_drops $port] x ly column
        set y [expr {$bottom + $ly}]
        via2 $x $y
        rect metal3 $x [expr {$y - 0.2}] $column [expr {$y + 0.2}]
        via3 $column $y
        dict set heights ota_$port $y
    }
}

# ports, labelled on their tracks in the schematic's order
# Without the OTA the block is drawn for DRC only, and its ports that only the
# OTA reaches stay unlabelled.
proc label_ports {block ports} {
    global track_y track_span ota_found
    foreach net $ports {
        if {![info exists track_y($net)]} {
            if {!$ota_found} continue
            puts stderr "$block: no track for port $net"
            exit 1
        }
        lassign $track_span($net) a b
        set y $track_y($net)
        box values [u [expr {$a + 0.1}]] [u [expr {$y - 0.15}]] [u [expr {$a + 0.5}]] [u [expr {$y + 0.15}]]
        label $net c metal3
        port make
    }
}

# The OTA and its devices belong to their own script, so only this cell's tree is
# saved, and this cell's devices take its prefix so that neither script
# overwrites the other's.
proc save_block {block cell} {
    global ota_found
    select top cell
    puts "$block: [lmap v [box values] {expr {$v / 200.0}}]"
    set keep {}
    if {$ota_found} { set keep [list $cell {*}[cellname list children $cell]] }
    foreach name [cellname list allcells] {
        if {$name in $keep || [string match (* $name]} continue
        if {[string match sky130_fd_pr__* $name]} {
            cellname rename $name ${block}_$name
            set name ${block}_$name
        }
        load $name
        save $name
    }
    load $block
    gds write $block
    quit -noprompt
}
