# First integrator layout, drawn from the kit's device generators around the ota1 cell

# The switches, the DAC and the common-mode loop sit in one row, and every terminal
# rises on met2 to a horizontal met3 track, one net a piece of track. Above the
# tracks the unit capacitor array sits in the middle under ota1, with each side's
# bootstrapped switches in a staircase beside them, and these drop onto the tracks
# on met4. Lengths are in um on a 5 nm grid.

snap internal

# The last run's cells are deleted first, because load would read them back from disk.
foreach old [glob -nocomplain integrator1.mag integrator1_boot_*.mag] { file delete $old }

# ota1 comes in first, so that the device generator never reuses one of its cell
# names. It is read from its GDS, which its script writes in one piece, and kept
# read-only so that it is written back unchanged.
file delete -force integrator1.gds
if {![file exists ota1.gds]} {
    puts stderr "integrator1: ota1.gds is missing, so there is no OTA to place"
    exit 1
}
set ota_found 1
gds readonly true
gds read ota1.gds
gds readonly false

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

# Unit capacitor array
# Sixteen units in a 4 x 4 common-centroid square inside a ring of dummies tied
# to vss. a and b are the positive and negative input units, c and d the
# integration capacitors. Each row holds one unit of each kind, mirrored about the
# centre line, and the channel above a row carries that row's eight nets on met3.
set array_pattern {{a c d b} {c a b d} {b d c a} {d b a c}}
set array_nets {
    a {xcup topp botp} b {xcun topn botn} c {xcip sump x1p} d {xcin sumn x1n}
}
set array_tracks {botp botn x1p x1n sump sumn topp topn}
set array_left_spines {sump botp0 botp1 topp botp2 botp3 x1p}
set array_right_spines {sumn botn0 botn1 topn botn2 botn3 x1n}

# capm keeps 1.34 um from unrelated met3, which sets the gaps and channels
set unit_w 13.06
set unit_h 11.6
set array_pitch_x 14.5
set array_gap 1.5
set array_channel 9.0

# Spines are 2 um apart, so that neighbouring nets couple little over the array's height
set spine_pitch 2.0
proc array_x0 {left} { return [expr {$left + 2.0 + 7 * $::spine_pitch}] }
proc array_width {} {
    global unit_w array_pitch_x
    return [expr {2 * (2.0 + 7 * $::spine_pitch) + 5 * $array_pitch_x + $unit_w}]
}

proc array_spine_x {left side j} {
    global unit_w array_pitch_x spine_pitch
    set x0 [array_x0 $left]
    if {$side eq "left"} { return [expr {$x0 - 2.0 - $j * $spine_pitch}] }
    return [expr {$x0 + 5 * $array_pitch_x + $unit_w + 2.0 + $j * $spine_pitch}]
}

# pins that the array drops onto the tracks
proc array_pins {left} {
    global array_left_spines array_right_spines unit_w
    set j 0
    foreach net $array_left_spines { pin $net [array_spine_x $left left $j] array above; incr j }
    set j 0
    foreach net $array_right_spines { pin $net [array_spine_x $left right $j] array above; incr j }
    pin vss [expr {[array_x0 $left] + $unit_w / 2.0 + 6.27}] array_dummy above
}

proc cap_array {left bottom} {
    global array_pattern array_nets array_tracks array_left_spines array_right_spines
    global unit_w unit_h array_pitch_x array_gap array_channel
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
    for {set row 0} {$row < 6} {incr row} {
        set yc [lindex $rows_y $row]
        set track0 [expr {$yc + $unit_h / 2.0 + 1.5}]
        for {set col 0} {$col < 6} {incr col} {
            set xc [expr {$x0 + $unit_w / 2.0 + $col * $array_pitch_x}]
            set dummy [expr {$row == 0 || $row == 5 || $col == 0 || $col == 5}]
            if {$dummy} {
                set name xcdummy${row}$col
            } else {
                set kind [lindex $array_pattern [expr {$row - 1}] [expr {$col - 1}]]
                lassign [dict get $array_nets $kind] prefix top_net bottom_net
                set name $prefix[expr {$row - 1}]
            }
            set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set p w 11.2
            dict set p l 11.2
            box values [u $xc] [u $yc] [u $xc] [u $yc]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
            put $name [expr {$xc - $unit_w / 2.0}] [expr {$yc + $unit_h / 2.0}]
            set x_top [expr {$xc - 0.73}]
            set x_bottom [expr {$xc + 6.27}]

            if {$dummy} {
                # top plate tied to the bottom plate's strip, and on to the next dummy
                rect metal4 [expr {$xc + 4.0}] [expr {$yc - 0.5}] [expr {$xc + 6.45}] [expr {$yc + 0.5}]
                if {($row == 0 || $row == 5) && $col < 5} {
                    rect metal4 [expr {$xc + 6.0}] [expr {$yc - 0.5}] [expr {$xc + $array_pitch_x - 5.9}] [expr {$yc + 0.5}]
                }
                if {($col == 0 || $col == 5) && $row < 5} {
                    rect metal4 [expr {$x_bottom - 0.24}] $yc [expr {$x_bottom + 0.24}] [lindex $rows_y [expr {$row + 1}]]
                }
                continue
            }

            # stubs up into the channel, top plate and bottom plate
            set r [expr {$row - 1}]
            foreach x [list $x_top $x_bottom] net [list $top_net $bottom_net] start {5.0 5.5} {
                set k [lsearch $array_tracks $net]
                set ty [expr {$track0 + 0.8 * $k}]
                rect metal4 [expr {$x - 0.2}] [expr {$yc + $start}] [expr {$x + 0.2}] $ty
                via3 $x $ty
                if {$net in {botp botn}} { set net $net$r }
                dict lappend reach $r,$net $x
            }
        }
    }

    # channel tracks out to the spines
    set y_bottom $bottom
    for {set r 0} {$r < 4} {incr r} {
        set track0 [expr {[lindex $rows_y [expr {$r + 1}]] + $unit_h / 2.0 + 1.5}]
        foreach net $array_tracks k {0 1 2 3 4 5 6 7} {
            if {$net in {botp botn}} { set net $net$r }
            set ty [expr {$track0 + 0.8 * $k}]
            set xs [dict get $reach $r,$net]
            if {[set j [lsearch $array_left_spines $net]] >= 0} {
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

# Top cell
set boot_cells {
    1 integrator1_boot_w100
    0.42 integrator1_boot_w042
}
set boot_size [dict create]
dict for {wmain cell} $boot_cells {
    dict set boot_size $cell [switch_boot $cell $wmain]
}

routing_reset
load integrator1
snap internal
set row_top 19.0

# Device row: positive side, common-mode loop, negative side
# The negative side is the mirror image of the positive one, with source and
# drain exchanged, so that both summing nodes see the same neighbours.
# Each resonator capacitor stands at the outer end of its bottom plate's track,
# with its top plate rising outside that track and a vss column between its two
# risers, and the negative one is drawn mirrored, so both sides see the same
# few tenths of a fF of wiring between the plates wherever the capacitor lands.
set x 0.0
set x [group nfet_01v8 vss $x $row_top {
    {xsrnp0 1 0.15 vrefn dacn0 botp0} {xsrnp1 1 0.15 vrefn dacn1 botp1}
    {xsrnp2 1 0.15 vrefn dacn2 botp2} {xsrnp3 1 0.15 vrefn dacn3 botp3}
    {xstopp 2 0.15 vcmi ph1 topp} {xssump 2 0.15 sump ph2 topp}
}]
lassign [mim xcrp 2.42 2.41 [expr {$x + 2.0}] $row_top topp botrp 0 vss] x1 y1 x
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xsrcpn 0.42 0.15 vcm ph2d botrp}
}]
set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xsrpp0 4 0.35 vrefp dacpb0 botp0} {xsrpp1 4 0.35 vrefp dacpb1 botp1}
    {xsrpp2 4 0.35 vrefp dacpb2 botp2} {xsrpp3 4 0.35 vrefp dacpb3 botp3}
    {xsrcpp 0.42 0.35 vcm ph2db botrp}
}]

# common-mode loop, bank nets prefixed with the instance name
set x [group pfet_01v8 vdda [expr {$x + 2.0}] $row_top {
    {xcmfb_xmrp 10 2 vdda pbias xcmfb_rdrn}
}]
set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xcmfb_xmrpc 16 1 xcmfb_rdrn pcas xcmfb_ncmref}
    {xcmfb_xtg1_xmp 3 0.35 xcmfb_tap ph1b vcm} {xcmfb_xtg2_xmp 3 0.35 xcmfb_tan ph1b vcm}
    {xcmfb_xtg3_xmp 3 0.35 xcmfb_tap ph2b x1p} {xcmfb_xtg4_xmp 3 0.35 xcmfb_tan ph2b x1n}
    {xcmfb_xtg5_xmp 3 0.35 xcmfb_tbp ph2b vcm} {xcmfb_xtg6_xmp 3 0.35 xcmfb_tbn ph2b vcm}
    {xcmfb_xtg7_xmp 3 0.35 xcmfb_tbp ph1b x1p} {xcmfb_xtg8_xmp 3 0.35 xcmfb_tbn ph1b x1n}
}]
set x [group nfet_01v8 vss [expr {$x + 2.0}] $row_top {
    {xcmfb_xmrn 10 2 vss xcmfb_ncmref xcmfb_ncmref}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xcmfb_xmr1 1.5 0.15 xcmfb_ncmref ph1 xcmfb_bap} {xcmfb_xmr2 1.5 0.15 xcmfb_ncmref ph1 xcmfb_ban}
    {xcmfb_xmf1 1.5 0.15 cmfb ph2 xcmfb_bap} {xcmfb_xmf2 1.5 0.15 cmfb ph2 xcmfb_ban}
    {xcmfb_xmr3 1.5 0.15 xcmfb_ncmref ph2 xcmfb_bbp} {xcmfb_xmr4 1.5 0.15 xcmfb_ncmref ph2 xcmfb_bbn}
    {xcmfb_xmf3 1.5 0.15 cmfb ph1 xcmfb_bbp} {xcmfb_xmf4 1.5 0.15 cmfb ph1 xcmfb_bbn}
    {xcmfb_xtg1_xmn 3 0.15 xcmfb_tap ph1 vcm} {xcmfb_xtg2_xmn 3 0.15 xcmfb_tan ph1 vcm}
    {xcmfb_xtg3_xmn 3 0.15 xcmfb_tap ph2 x1p} {xcmfb_xtg4_xmn 3 0.15 xcmfb_tan ph2 x1n}
    {xcmfb_xtg5_xmn 3 0.15 xcmfb_tbp ph2 vcm} {xcmfb_xtg6_xmn 3 0.15 xcmfb_tbn ph2 vcm}
    {xcmfb_xtg7_xmn 3 0.15 xcmfb_tbp ph1 x1p} {xcmfb_xtg8_xmn 3 0.15 xcmfb_tbn ph1 x1n}
}]
foreach {name w plus minus} {
    xcmfb_xcref 15 xcmfb_ncmref vss
    xcmfb_xccp 7.1 x1p cmfb
    xcmfb_xccn 7.1 x1n cmfb
    xcmfb_xcap 8.7 xcmfb_tap xcmfb_bap
    xcmfb_xcan 8.7 xcmfb_tan xcmfb_ban
    xcmfb_xcbp 8.7 xcmfb_tbp xcmfb_bbp
    xcmfb_xcbn 8.7 xcmfb_tbn xcmfb_bbn
} {
    lassign [mim $name $w $w [expr {$x + 2.0}] $row_top $plus $minus] x1 y1 x
}

set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xsrcnp 0.42 0.35 botrn ph2db vcm}
    {xsrpn0 4 0.35 botn0 dacnb0 vrefp} {xsrpn1 4 0.35 botn1 dacnb1 vrefp}
    {xsrpn2 4 0.35 botn2 dacnb2 vrefp} {xsrpn3 4 0.35 botn3 dacnb3 vrefp}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xsrcnn 0.42 0.15 botrn ph2d vcm}
}]
lassign [mim xcrn 2.42 2.41 [expr {$x + 2.0}] $row_top topn botrn 1 vss] x1 y1 x
set x [group nfet_01v8 vss [expr {$x + 2.0}] $row_top {
    {xssumn 2 0.15 topn ph2 sumn} {xstopn 2 0.15 topn ph1 vcmi}
    {xsrnn0 1 0.15 botn0 dacp0 vrefn} {xsrnn1 1 0.15 botn1 dacp1 vrefn}
    {xsrnn2 1 0.15 botn2 dacp2 vrefn} {xsrnn3 1 0.15 botn3 dacp3 vrefn}
}]
set centre [expr {$x / 2.0}]

# Above the tracks: the array in the middle with ota1 on top of it, and the
# bootstrapped switches of each side in a staircase beside them.
set array_left [expr {$centre - [array_width] / 2.0}]
set array_right [expr {$centre + [array_width] / 2.0}]
array_pins $array_left

# OTA ports, found from the labels of the ota1 cell
# Every port steps out sideways on met3 to a column of its own beside the array
# and drops on met4. A label along a whole edge is a supply rail, and vss leaves
# from its left end, vdda from its right end.
set ota_ports {inp sump inn sumn outp x1n outn x1p cmfb cmfb nbias nbias ncas ncas pbias pbias pcas pcas vdda vdda vss vss}
set ota_labels [dict create]
set ota_drops [dict create]
set columns_left $array_left
set columns_right $array_right
if {$ota_found} {
    load ota1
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
    load integrator1
    snap internal

    # Columns run the height of the array, so they are 2.5 um apart and the
    # summing nodes, outputs and cmfb have quiet neighbours.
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
# drop clear of the cells below.
set boot_step 5.0
set boot_gap 1.5
set boots {}
foreach side {left right} names {{xsinp0 xsinp1 xsinp2 xsinp3 xsrsp} {xsinn0 xsinn1 xsinn2 xsinn3 xsrsn}} {
    set i 0
    foreach name $names {
        set cell [expr {[string match xsrs* $name] ? "integrator1_boot_w042" : "integrator1_boot_w100"}]
        lassign [dict get $boot_size $cell] height exits x1 y1 x2
        set width [expr {$x2 - $x1}]
        set last [expr {[lindex $exits end] - $x1}]
        if {$side eq "left"} {
            set left [expr {$columns_left - 2.0 - (4 - $i) * $boot_step - $last}]
        } else {
            set left [expr {$columns_right + 2.0 + (4 - $i) * $boot_step - ($width - $last)}]
        }
        set in [dict get {xsinp vinp xsinn vinn xsrsp x2n xsrsn x2p} [string range $name 0 4]]
        set out [dict get {xsinp botp xsinn botn xsrsp botrp xsrsn botrn} [string range $name 0 4]]
        if {[string match xsin* $name]} { append out [string index $name end] }
        foreach {port x} $exits {
            set net [dict get [list in $in out $out clock ph1d vdda vdda vss vss] $port]
            set x [expr {$x - $x1}]
            if {$side eq "right"} { set x [expr {$width - $x}] }
            pin $net [expr {$left + $x}] boot_$name above
        }
        lappend boots $name $cell $side $left $i
        incr i
    }
}

lassign [route [expr {$row_top + 13.0}] {} {sump sumn topp topn x1p cmfb x1n} {botrp botrn}] tracks_top
set array_bottom [expr {$tracks_top + 2.0}]
set array_top [expr {[cap_array $array_left $array_bottom] + $unit_h / 2.0}]
set heights [dict create array $array_bottom array_dummy [expr {$array_bottom + $unit_h / 2.0}]]

foreach {name cell side left i} $boots {
    lassign [dict get $boot_size $cell] height exits x1 y1 x2
    set bottom [expr {$array_bottom + $i * ($height - $y1 + $boot_gap)}]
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

if {$ota_found} {
    set ota_bottom [expr {$array_top + 3.0}]
    box values [u $ota_left] [u $ota_bottom] [u $ota_left] [u $ota_bottom]
    getcell ota1
    identify xota
    select cell xota
    move to [u $ota_left] [u $ota_bottom]
    select clear
    foreach {port net} $ota_ports {
        lassign [dict get $ota_drops $port] x ly column
        set y [expr {$ota_bottom + $ly}]
        via2 $x $y
        rect metal3 $x [expr {$y - 0.2}] $column [expr {$y + 0.2}]
        via3 $column $y
        dict set heights ota_$port $y
    }
}
drop $heights

# ports, labelled on their tracks in the schematic's order
set ports {
    vinp vinn x2p x2n dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
    dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
    ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
    nbias ncas pbias pcas vdda vss
}
foreach net $ports {
    if {![info exists track_y($net)]} {
        puts stderr "integrator1: no track for port $net"
        exit 1
    }
    lassign $track_span($net) a b
    set y $track_y($net)
    box values [u [expr {$a + 0.1}]] [u [expr {$y - 0.15}]] [u [expr {$a + 0.5}]] [u [expr {$y + 0.15}]]
    label $net c metal3
    port make
}

select top cell
puts "integrator1: [lmap v [box values] {expr {$v / 200.0}}]"

# ota1 and its devices belong to their own script, so only this cell's tree is
# saved, and this cell's devices take its prefix so that neither script
# overwrites the other's
set keep {}
if {$ota_found} { set keep [list ota1 {*}[cellname list children ota1]] }
foreach cell [cellname list allcells] {
    if {$cell in $keep || [string match (* $cell]} continue
    if {[string match sky130_fd_pr__* $cell]} {
        cellname rename $cell integrator1_$cell
        set cell integrator1_$cell
    }
    load $cell
    save $cell
}
load integrator1
gds write integrator1
quit -noprompt
