# Procedures shared by the scripts that draw devices finger by finger (OTAs and the bias):
# metal and via painting, the kit generator's geometry, buses over a device's strips and gates,
# and ABBA unit orders for matched pairs. Lengths are in um on a 5 nm grid. A script sets the
# array size (total width, length, fingers for each key) before it draws.

set vias {}
set vias2 {}
set vias3 {}

proc fmt {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Cuts are painted at the very end, because metal painted over a via1 area splits it.
proc via {x1 y1 x2 y2} {
    global vias
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    lappend vias [list $x1 $y1 $x2 $y2]
}

proc via_at {x y} {
    via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    global vias2
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lappend vias2 [list $x $y]
}

proc via3_at {x y} {
    global vias3
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend vias3 [list $x $y]
}

proc seq {first last {step 1}} {
    set out {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend out $i}
    return $out
}

# Generator geometry
# With guard 1 and l of at least 0.33 um, the generator puts strip i (the contact column
# left of finger i) 0.57 um + i pitches from the cell's left edge, and the diffusion
# 0.785 um (nfet) or 0.83 um (pfet) above its bottom edge.
proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc span {l nf} {
    return [expr {1.14 + $nf * [pitch $l]}]
}

proc edge_of {model} {
    if {[string match *pfet* $model]} {return 0.83}
    return 0.785
}

proc finger_w {key} {
    global size
    lassign $size($key) w l nf
    return [expr {double($w) / $nf}]
}

proc length_of {key} {
    global size
    return [lindex $size($key) 1]
}

proc fingers_of {key} {
    global size
    return [lindex $size($key) 2]
}

# A single device, or a matched pair drawn as one finger row with a dummy at each end
proc fingers {key pair} {
    if {$pair} {return [expr {2 * [fingers_of $key] + 2}]}
    return [fingers_of $key]
}

proc key_width {key pair} {
    return [span [length_of $key] [fingers $key $pair]]
}

proc key_height {key model} {
    return [expr {[finger_w $key] + 2 * [edge_of $model]}]
}

proc device {name model key pair x y args} {
    global dev
    set w [finger_w $key]
    set l [length_of $key]
    set nf [fingers $key $pair]
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    foreach {option value} $args {
        dict set p $option $value
    }
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sky130::$model $name {*}$p
    set nf [dict get $p nf]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf \
        width [span $l $nf] height [key_height $key $model] edge [edge_of $model]]
}

proc prop {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc strip_x {name i} {
    return [expr {[prop $name x] + 0.57 + $i * [pitch [prop $name l]]}]
}

proc gate_x {name i} {
    return [expr {[strip_x $name $i] + 0.145 + [prop $name l] / 2.0}]
}

proc diff_bottom {name} {
    return [expr {[prop $name y] + [prop $name edge]}]
}

proc diff_top {name} {
    return [expr {[diff_bottom $name] + [prop $name w]}]
}

proc right_edge {name} {
    return [expr {[prop $name x] + [prop $name width]}]
}

proc top_edge {name} {
    return [expr {[prop $name y] + [prop $name height]}]
}

proc pad_y {name side} {
    if {$side eq "top"} {
        return [expr {[top_edge $name] - 0.465}]
    }
    return [expr {[prop $name y] + 0.465}]
}

# Met2 bus across the diffusion, y above the diffusion's bottom, with a via column on
# each listed strip. Returns the bus's bottom and top.
proc sd_bus {name strips y height {from {}} {to {}}} {
    set yc [expr {[diff_bottom $name] + $y}]
    set y1 [expr {$yc - $height / 2.0}]
    set y2 [expr {$yc + $height / 2.0}]
    set xs {}
    foreach i $strips {
        set x [strip_x $name $i]
        lappend xs $x
        via [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {[lindex $xs end] + 0.16}]
    if {$from ne {}} {set x1 [expr {min($x1, $from)}]}
    if {$to ne {}} {set x2 [expr {max($x2, $to)}]}
    rect m2 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# Met2 bus along one gate pad row, with a via on each listed finger. The pads are
# grown away from the diffusion to hold the via. Strap joins the pads on met1 as well,
# for a run of fingers on one net.
proc gate_bus {name picks side strap {from {}} {to {}}} {
    set yc [pad_y $name $side]
    set half [expr {max(([prop $name l] - 0.04) / 2.0, 0.16)}]
    set xs {}
    foreach i $picks {
        set x [gate_x $name $i]
        lappend xs $x
        rect m1 [expr {$x - $half}] [expr {$yc - 0.16}] [expr {$x + $half}] [expr {$yc + 0.16}]
        via_at $x $yc
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]
    if {$strap} {
        rect m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    }
    if {$from ne {}} {set x1 [expr {min($x1, $from)}]}
    if {$to ne {}} {set x2 [expr {max($x2, $to)}]}
    rect m2 $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    return $yc
}

# End dummy: top gate pad tied on met1 to the outer strip beside it
proc dummy_tie {name finger strip} {
    set half [expr {([prop $name l] - 0.04) / 2.0}]
    set y1 [expr {[top_edge $name] - 0.625}]
    set y2 [expr {[top_edge $name] - 0.395}]
    set xs [strip_x $name $strip]
    set xg [gate_x $name $finger]
    rect m1 [expr {$xs - 0.115}] [expr {[diff_top $name] - 0.3}] [expr {$xs + 0.115}] $y2
    if {$xs < $xg} {
        rect m1 $xs $y1 [expr {$xg - $half + 0.01}] $y2
    } else {
        rect m1 [expr {$xg + $half - 0.01}] $y1 $xs $y2
    }
}

# Guard ring side drawn on met1 by the generator, joined to met2 above it by a via row
proc ring_tie {name ring_y} {
    set x1 [expr {[prop $name x] + 0.025}]
    set x2 [expr {[right_edge $name] - 0.025}]
    rect m1 $x1 [expr {$ring_y - 0.16}] $x2 [expr {$ring_y + 0.16}]
    via [expr {$x1 + 0.575}] [expr {$ring_y - 0.13}] [expr {$x2 - 0.575}] [expr {$ring_y + 0.13}]
}

# Vertical met1 trunk, with a via array wherever a listed met2 span lands on it
proc trunk {x1 x2 y1 y2 spans} {
    rect m1 $x1 $y1 $x2 $y2
    foreach span $spans {
        lassign $span b1 b2
        via [expr {$x1 + 0.05}] [expr {$b1 + 0.05}] [expr {$x2 - 0.05}] [expr {$b2 - 0.05}]
    }
}

# Matched pairs
# Two-finger units share their drain strip, units repeat ABBA, and fingers 0 and last
# are dummies, so the sources sit on the odd strips and on both end strips.
proc unit_order {key} {
    if {[fingers_of $key] % 4} {error "$key: ABBA units need a multiple of 4 fingers"}
    return [string repeat ABBA [expr {[fingers_of $key] / 4}]]
}

proc unit_fingers {order unit} {
    set out {}
    set k 0
    foreach u [split $order {}] {
        if {$u eq $unit} {lappend out [expr {2 * $k + 1}] [expr {2 * $k + 2}]}
        incr k
    }
    return $out
}

proc unit_drains {order unit} {
    set out {}
    set k 0
    foreach u [split $order {}] {
        if {$u eq $unit} {lappend out [expr {2 * $k + 2}]}
        incr k
    }
    return $out
}

proc unit_sources {order} {
    set n [string length $order]
    return [concat 0 [seq 1 [expr {2 * $n + 1}] 2] [expr {2 * $n + 2}]]
}

# Cuts, painted at the very end, because metal painted over a via1 area splits it
proc paint_cuts {} {
    global vias vias2 vias3
    foreach cut $vias {
        lassign $cut x1 y1 x2 y2
        box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
        paint via1
    }
    foreach layer {via2 via3} cuts [list $vias2 $vias3] half {0.14 0.16} {
        foreach cut $cuts {
            lassign $cut x y
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Port label on met2, in the schematic's order
proc pin {name index x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name FreeSans 0.5 0 0 0 c metal2
    port make $index
}

proc mirror {x} {
    global cell_w
    return [expr {$cell_w - $x}]
}

proc centred {key pair} {
    global xc
    return [expr {$xc - [key_width $key $pair] / 2.0}]
}

proc beside {key} {
    global cell_w edge_x
    return [expr {$cell_w - $edge_x - [key_width $key 0]}]
}

# Trunks of the folding nodes, outputs, cascode tops and tail, the p side on the left and the
# n side mirrored
proc side_trunks {} {
    global col_a col_b tail_x tail0_x vss_cm fold out top tail_in tail_cas tail0_cas tail0_top
    foreach side {p n} {
        if {$side eq "p"} {
            lassign $col_a xa1 xa2
            lassign $col_b xb1 xb2
            lassign $tail_x xt1 xt2
            lassign $tail0_x xs1 xs2
        } else {
            set xa1 [mirror [lindex $col_a 1]]
            set xa2 [mirror [lindex $col_a 0]]
            set xb1 [mirror [lindex $col_b 1]]
            set xb2 [mirror [lindex $col_b 0]]
            set xt1 [mirror [lindex $tail_x 1]]
            set xt2 [mirror [lindex $tail_x 0]]
            set xs1 [mirror [lindex $tail0_x 1]]
            set xs2 [mirror [lindex $tail0_x 0]]
        }
        trunk $xa1 $xa2 0 [lindex $vss_cm 1] [list {0 1.5} $vss_cm]
        trunk $xb1 $xb2 [lindex $fold(sink,$side) 0] [lindex $fold(input,$side) 1] \
            [list $fold(sink,$side) $fold(cm,$side) $fold(cas,$side) $fold(input,$side)]
        trunk $xa1 $xa2 [lindex $out(cas,$side) 0] [lindex $out(load,$side) 1] \
            [list $out(cas,$side) $out(load,$side)]
        trunk $xa1 $xa2 [lindex $top(cas,$side) 0] [lindex $top(load,$side) 1] \
            [list $top(cas,$side) $top(load,$side)]
        trunk $xt1 $xt2 [expr {[prop xmi y] - 0.115}] [lindex $tail_cas 1] [list $tail_in $tail_cas]
        trunk $xs1 $xs2 [lindex $tail0_cas 0] [lindex $tail0_top 1] [list $tail0_cas $tail0_top]
    }
}

# Port labels on the cell's edges in the schematic's order, then the cell and its devices written
proc finish_ota {cell pbias_y pcas_y} {
    global cell_w cell_h inp_y inn_y out cmfb_y nbias_y ncas_y vdda_y1
    set right [expr {$cell_w - 0.5}]
    pin inp 1 0 [expr {$inp_y - 0.2}] 0.5 [expr {$inp_y + 0.2}]
    pin inn 2 $right [expr {$inn_y - 0.2}] $cell_w [expr {$inn_y + 0.2}]
    pin outp 3 0 [lindex $out(cas,p) 0] 0.5 [lindex $out(cas,p) 1]
    pin outn 4 $right [lindex $out(cas,n) 0] $cell_w [lindex $out(cas,n) 1]
    pin cmfb 5 $right [expr {$cmfb_y - 0.2}] $cell_w [expr {$cmfb_y + 0.2}]
    pin nbias 6 0 [expr {$nbias_y - 0.2}] 0.5 [expr {$nbias_y + 0.2}]
    pin ncas 7 0 [expr {$ncas_y - 0.2}] 0.5 [expr {$ncas_y + 0.2}]
    pin pbias 8 0 [expr {$pbias_y - 0.2}] 0.5 [expr {$pbias_y + 0.2}]
    pin pcas 9 $right [expr {$pcas_y - 0.2}] $cell_w [expr {$pcas_y + 0.2}]
    pin vdda 10 0 $vdda_y1 $cell_w $cell_h
    pin vss 11 0 0 $cell_w 1.5

    select top cell
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
}

# Middle rows, bottom up from the common-mode sinks: the NMOS cascodes and the input pair, then
# the PMOS cascodes top-aligned with the tail cascode on one gate row. The tail cascode is split
# in two halves, each in its own tap ring, to keep its middle within the 15 um latch-up distance
# of an n-tap. Sets row_top, the top of that row.
proc middle_rows {} {
    global nfet pfet_lvt edge_x xc row_top
    set row_y [expr {[top_edge xmc] + 1.2}]
    device xmncp $nfet ncas 0 $edge_x $row_y
    device xmncn $nfet ncas 0 [beside ncas] $row_y
    device xmi $pfet_lvt input 1 [centred input 1] [expr {[top_edge xmncp] + 1.0}] viagb 100
    set row_y [expr {[top_edge xmi] + 2.5}]
    set half [expr {[fingers_of tail_cas] / 2}]
    set half_w [span [length_of tail_cas] $half]
    device xmtca $pfet_lvt tail_cas 0 [expr {$xc - $half_w - 0.25}] $row_y nf $half
    device xmtcb $pfet_lvt tail_cas 0 [expr {$xc + 0.25}] $row_y nf $half
    set row_top [top_edge xmtca]
    set row_y [expr {$row_top - [key_height pcas $pfet_lvt]}]
    device xmpcp $pfet_lvt pcas 0 $edge_x $row_y
    device xmpcn $pfet_lvt pcas 0 [beside pcas] $row_y
}

# Input pair's gates, A units on inp and B units on inn, and its end dummies. The pair's well ring
# is its body, so it goes to the tail trunks.
proc input_gates {order} {
    global inp_y inn_y cell_w tail_x
    set inp_y [gate_bus xmi [unit_fingers $order A] top 0 0]
    set inn_y [gate_bus xmi [unit_fingers $order B] bottom 0 {} $cell_w]
    dummy_tie xmi 0 0
    dummy_tie xmi [expr {[prop xmi nf] - 1}] [prop xmi nf]
    set ring_y [prop xmi y]
    rect m1 [lindex $tail_x 1] [expr {$ring_y - 0.115}] [expr {[prop xmi x] + 0.1}] [expr {$ring_y + 0.115}]
    rect m1 [expr {[right_edge xmi] - 0.1}] [expr {$ring_y - 0.115}] [mirror [lindex $tail_x 1]] [expr {$ring_y + 0.115}]
}
