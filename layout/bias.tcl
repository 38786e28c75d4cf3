# Bias generator, drawn with the kit's device generators

drc off
file delete -force bias.mag bias.gds
load bias -force
box values 0 0 0 0

array set size {}
source [file join [file dirname [info script]] fingers.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# Every terminal lands on a met2 bus, and each net has one met3 trunk that runs the height
# of the cell. A via2 is dropped wherever a trunk crosses a bus of its own net. Devices away
# from the trunks reach them through a met3 stub and a met4 track of their own.
set buses {}
set trunk_x {}
set tracks {}

proc bus {net x1 y1 x2 y2} {
    global buses
    rect m2 $x1 $y1 $x2 $y2
    lappend buses [list $net $x1 $y1 $x2 $y2]
}

set stubs {}

# Finger cell. Strips lists the net of every contact strip, and every finger but the two
# end dummies is on the gate net. The dummies' gates are tied to the end strips. Buses are
# drawn over this cell only, for the nets of levels that it has.
proc finger_cell {name model w l strips gate side levels x y args} {
    global size
    set nf [expr {[llength $strips] - 1}]
    set size($name) [list [expr {$w * $nf}] $l $nf]
    device $name $model $name 0 $x $y {*}$args
    foreach {net level} $levels {
        set picks {}
        set i 0
        foreach strip $strips {
            if {$strip eq $net} {lappend picks $i}
            incr i
        }
        if {[llength $picks]} {sd_bus $name $picks $level 0.37}
    }
    set yc [gate_bus $name [seq 1 [expr {$nf - 2}]] $side 1]
    dummy_tie $name 0 0
    dummy_tie $name [expr {$nf - 1}] $nf
    return $yc
}

# Row of finger cells on a common bottom edge. One bus for each net of levels and one gate
# bus run the whole row, and the guard rings of each height get a body bus across it.
proc finger_row {cells model l gate side levels body y args} {
    global x0
    set x $x0
    set placed {}
    foreach {name w strips gap} $cells {
        set x [expr {$x + $gap}]
        set yc [finger_cell $name $model $w $l $strips $gate $side $levels $x $y {*}$args]
        lappend placed $name
        set x [expr {[right_edge $name] + 0.6}]
    }
    set x1 [prop [lindex $placed 0] x]
    set x2 [right_edge [lindex $placed end]]
    set first [lindex $placed 0]
    foreach {net level} $levels {
        set yb [expr {[diff_bottom $first] + $level}]
        bus $net $x1 [expr {$yb - 0.185}] $x2 [expr {$yb + 0.185}]
    }
    bus $gate $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    set rings {}
    foreach name $placed {
        set ring_y [expr {$side eq "top" ? [prop $name y] : [top_edge $name]}]
        ring_tie $name $ring_y
        if {$ring_y ni $rings} {
            lappend rings $ring_y
            bus $body [expr {$x1 + 0.4}] [expr {$ring_y - 0.185}] [expr {$x2 - 0.4}] [expr {$ring_y + 0.185}]
        }
    }
    return [list $x1 $x2]
}

# Strips of a row of two-finger units sharing their drain, in the order given, with an
# end dummy on each side
proc unit_strips {order drains source} {
    set strips [list $source $source]
    foreach unit [split $order {}] {
        lappend strips [dict get $drains $unit] $source
    }
    lappend strips $source
    return $strips
}

# Single device with a stub for each terminal: the source to the left of the device,
# the drain and then the gate to the right
proc single {name model w l x y s g d gate_side args} {
    global size stubs
    set size($name) [list $w $l 1]
    device $name $model $name 0 $x $y {*}$args
    set xs [expr {[strip_x $name 0] - 1.0}]
    set xd [expr {[strip_x $name 1] + 1.0}]
    set xg [expr {$xd + 1.0}]
    # Pads step out from the strips, so that short devices keep the via pads apart, and
    # stay clear of the gate bus on the other side of the diffusion.
    set inset [expr {$w < 1.0 ? 0.25 : 0.5}]
    if {$gate_side eq "top"} {
        set yp [expr {[diff_top $name] - $inset}]
    } else {
        set yp [expr {[diff_bottom $name] + $inset}]
    }
    foreach i {0 1} sign {-1 1} xe [list [expr {$xs - 0.2}] [expr {$xd + 0.2}]] {
        set xstrip [strip_x $name $i]
        set xp [expr {$xstrip + $sign * 0.30}]
        rect m1 [expr {min($xstrip, $xp)}] [expr {$yp - 0.16}] [expr {max($xstrip, $xp)}] [expr {$yp + 0.16}]
        via_at $xp $yp
        rect m2 [expr {min($xp, $xe)}] [expr {$yp - 0.2}] [expr {max($xp, $xe)}] [expr {$yp + 0.2}]
    }
    set yg [gate_bus $name {0} $gate_side 1 {} [expr {$xg + 0.2}]]
    # the unused gate contact is too small on its own for short gates
    set other [expr {$gate_side eq "top" ? "bottom" : "top"}]
    set xc [gate_x $name 0]
    set yo [pad_y $name $other]
    rect m1 [expr {$xc - 0.16}] [expr {$yo - 0.16}] [expr {$xc + 0.16}] [expr {$yo + 0.16}]
    lappend stubs [list $s $xs $yp]
    lappend stubs [list $d $xd $yp]
    lappend stubs [list $g $xg $yg]
    return [expr {$xg + 2.0}]
}

# Floorplan: the decoupling capacitors sit over the left of the finger rows, the trunks
# of every net run up the middle, and the single devices stand to the right of them, so
# that no met4 track to a trunk crosses a capacitor.
set x0 2.5
set trunk_left [expr {$x0 + 58.0}]
set trunk_nets {vss nbias nsrc pbias pcas ntri ncas ibias vdda pdrn nfd psrc kickn kicknb kickp0 kickp}
set trunk_right [expr {$trunk_left + [llength $trunk_nets] - 1.0}]

# nbias mirror in 10 um fingers: xmn in the middle, xmps (P) and xmpcs (C) in two-finger
# units on either side, mirrored about it
set drains {P pbias C pcas}
set side_order PCPCPC
set levels {vss 0.165 pbias 0.675 pcas 1.185 nsrc 1.695}
set nrow_y 2.3
lassign [finger_row [list \
    nrow_a 10 [unit_strips $side_order $drains vss] 0 \
    nref 10 {vss vss nsrc nsrc} 0.4 \
    nrow_b 10 [unit_strips [string reverse $side_order] $drains vss] 0.4] \
    $nfet 2 nbias top $levels vss $nrow_y viagb 100] nrow_x1 nrow_x2

# Single NMOS devices to the right of the trunks, beside the mirror
set x [expr {max($nrow_x2, $trunk_right) + 3.0}]
set band_y $nrow_y
set x [single xmnt_a $nfet 24 2 $x $band_y vss nbias ntri top viagb 100]
set x [single xmnt_b $nfet 24 2 $x $band_y vss nbias ntri top viagb 100]
set x [single xmnc $nfet 4 0.5 $x $band_y nsrc ncas ibias top viagb 100]
set x [single xmnd_a $nfet 1.7 0.5 $x $band_y ntri ncas ncas top viagb 100]
set x [single xmnd_b $nfet 1.7 0.5 $x $band_y ntri ncas ncas top viagb 100]
set x [single xmkdn $nfet 4 0.15 $x $band_y vss nbias kickn top viagb 100]
set x [single xmknj $nfet 0.5 0.15 $x $band_y vss kickn kicknb top viagb 100]
set x [single xmkpn $nfet 0.42 8 $x $band_y vss vdda kickp0 top viagb 100]
set x [single xmkin $nfet 0.5 0.15 $x $band_y vss kickp0 kickp top viagb 100]
set x [single xmkp $nfet 2 0.5 $x $band_y vss kickp pbias top viagb 100]
set band_top [top_edge xmnt_a]

# The resistor only joins ibias and nbias while no current flows, so its body stays short.
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 2
dict set p viagb 100
# Drawn on the row's bottom edge, the resistor's lower head came out unconnected in LVS, so
# it stands 3 um higher.
set ry [expr {$band_y + 3.0}]
box values [fmt [expr {$x + 0.5}]]um [fmt $ry]um [fmt [expr {$x + 0.5}]]um [fmt $ry]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrl {*}$p
set rx [expr {$x + 0.5 + 0.74}]
foreach {net y1 y2 reach} [list ibias [expr {$ry + 0.595}] [expr {$ry + 2.7}] 1.4 \
        nbias [expr {$ry + 4.59}] [expr {$ry + 6.695}] 2.4] {
    set yc [expr {($y1 + $y2) / 2.0}]
    via [expr {$rx - 0.13}] [expr {$yc - 0.13}] [expr {$rx + 0.13}] [expr {$yc + 0.13}]
    rect m2 [expr {$rx - 0.16}] [expr {$yc - 0.2}] [expr {$rx + $reach + 0.2}] [expr {$yc + 0.2}]
    lappend stubs [list $net [expr {$rx + $reach}] $yc]
}
set band_right [expr {$rx + 5.0}]

# pbias mirror: xmp in 10 um fingers in the middle, the two xmnf devices beside it, and
# xmpt, whose fingers are 11 um, in two halves at the row ends
set well_y [expr {max([top_edge nrow_a], $band_top) + 1.5}]
set prow_y [expr {$well_y + 1.0}]
set levels {vdda 1.695 pdrn 1.185 nfd 0.675 psrc 0.165}
lassign [finger_row [list \
    xmpt_a 11 [unit_strips TTT {T psrc} vdda] 0 \
    xmnf_a 20 {vdda vdda nfd nfd} 0 \
    xmp 10 [unit_strips RRRRRR {R pdrn} vdda] 0 \
    xmnf_b 20 {vdda vdda nfd nfd} 0 \
    xmpt_b 11 [unit_strips TTT {T psrc} vdda] 0] \
    $pfet 2 pbias bottom $levels vdda $prow_y viagt 100] prow_x1 prow_x2
set prow_top [top_edge xmnf_a]

# Cascodes in 16 um fingers (xmpc and xmnfc) and xmpcd's 13 um ones, centred on the trunks
set cascode_y [expr {$prow_top + 1.3}]
set cascode_levels {nfd 0.3 ncas 0.81 psrc 1.32 pcas 1.83 pdrn 2.34 pbias 2.85}
set cells {}
foreach {name w source drain nf} {
    xmpc_a 16 pdrn pbias 6 xmnfc_a 16 nfd ncas 2 xmpcd 13 psrc pcas 4 xmnfc_b 16 nfd ncas 2 xmpc_b 16 pdrn pbias 6
} {
    set strips [list $source $source]
    for {set i 1} {$i <= $nf} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : $source}]
    }
    # an odd finger count leaves the drain on the last strip, so that dummy is tied to it
    lappend strips [lindex $strips end]
    lappend cells $name $w $strips 0
}
set x0_rows $x0
set x0 [expr {($trunk_left + $trunk_right) / 2.0 - 23.0}]
lassign [finger_row $cells $pfet_lvt 1 pcas bottom $cascode_levels vdda $cascode_y viagt 100] \
    cascode_x1 cascode_x2
set x0 $x0_rows

# Small PMOS devices beside the cascodes
set x [expr {max($cascode_x2, $trunk_right) + 3.0}]
set x [single xmkdp $pfet 0.42 8 $x $cascode_y vdda nbias kickn bottom viagt 100]
set x [single xmkni $pfet 1 0.15 $x $cascode_y vdda kickn kicknb bottom viagt 100]
set x [single xmkn $pfet 16 0.5 $x $cascode_y vdda kicknb nbias bottom viagt 100]
set x [single xmkpp $pfet 4 0.15 $x $cascode_y vdda pbias kickp0 bottom viagt 100]
set x [single xmkip $pfet 1 0.15 $x $cascode_y vdda kickp0 kickp bottom viagt 100]
set pmos_top [expr {max([top_edge xmpc_a], [top_edge xmkn])}]

# Rails and the shared n-well
set cell_w [expr {max($prow_x2, $x, $band_right) + $x0}]
set cell_h [expr {$pmos_top + 2.3}]
bus vss 0 0 $cell_w 1.5
bus vdda 0 [expr {$cell_h - 1.5}] $cell_w $cell_h
rect nwell [expr {$x0 - 0.265}] $well_y [expr {$cell_w - $x0 + 0.265}] [expr {$pmos_top + 0.265}]

# Decoupling over the left of the NMOS row, top plates on met4 up to their tracks,
# bottom plate strips down to theirs
set decoupling 15
set mim_y [expr {$nrow_y + 4.0}]
set mims {xcnc ncas vss xcpb pbias vdda xcpc pcas vdda}
set i 0
foreach {name top_net bottom_net} $mims {
    set x [expr {$x0 + 1.0 + $i * 18.5}]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $decoupling
    dict set p l $decoupling
    box values [fmt $x]um [fmt $mim_y]um [fmt $x]um [fmt $mim_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set mim($name) [list $x $top_net $bottom_net]
    incr i
}

# Trunks, one for each net
set tx $trunk_left
foreach net $trunk_nets {
    dict set trunk_x $net $tx
    rect m3 [expr {$tx - 0.25}] 0.2 [expr {$tx + 0.25}] [expr {$cell_h - 0.2}]
    set tx [expr {$tx + 1.0}]
}

# Met4 tracks, each on a height of its own: the capacitors' bottom plates take the lowest
# ones and their top plates the first ones above them, the leftmost capacitor outermost so
# that no plate riser crosses a track.
set free_y {}
for {set ty 2.6} {$ty < $cell_h - 2.0} {set ty [expr {$ty + 0.8}]} {lappend free_y $ty}
set mim_top [expr {$mim_y + 15.4}]
set low {}
set high {}
set rest {}
foreach ty $free_y {
    if {$ty < $mim_y - 0.8 && [llength $low] < 3} {
        lappend low $ty
    } elseif {$ty > $mim_top + 0.6 && [llength $high] < 3} {
        lappend high $ty
    } else {
        lappend rest $ty
    }
}
foreach name {xcpc xcpb xcnc} bottom_ty [lreverse $low] top_ty $high {
    lassign $mim($name) x top_net bottom_net
    set xt [expr {$x + 0.2 + $decoupling / 2.0}]
    rect m4 [expr {$xt - 0.2}] [expr {$mim_y + $decoupling}] [expr {$xt + 0.2}] [expr {$top_ty + 0.2}]
    set tx [dict get $trunk_x $top_net]
    rect m4 [expr {$xt - 0.2}] [expr {$top_ty - 0.2}] [expr {$tx + 0.2}] [expr {$top_ty + 0.2}]
    via3_at $tx $top_ty
    set xb [expr {$x + $decoupling + 1.6}]
    rect m4 [expr {$xb - 0.24}] [expr {$bottom_ty - 0.2}] [expr {$xb + 0.24}] [expr {$mim_y + 1.0}]
    set tx [dict get $trunk_x $bottom_net]
    rect m4 [expr {$xb - 0.2}] [expr {$bottom_ty - 0.2}] [expr {$tx + 0.2}] [expr {$bottom_ty + 0.2}]
    via3_at $tx $bottom_ty
}

# Small devices reach their trunks through a met3 stub and a met4 track.
proc track_to {net x y ty} {
    global trunk_x
    set tx [dict get $trunk_x $net]
    via2_at $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
    via3_at $x $ty
    rect m4 [expr {min($x, $tx) - 0.2}] [expr {$ty - 0.2}] [expr {max($x, $tx) + 0.2}] [expr {$ty + 0.2}]
    via3_at $tx $ty
}
if {[llength $stubs] > [llength $rest]} {error "bias: [llength $stubs] stubs for [llength $rest] tracks"}
foreach stub $stubs ty [lrange $rest 0 [expr {[llength $stubs] - 1}]] {
    lassign $stub net x y
    track_to $net $x $y $ty
}

# Trunks meet the buses of their own nets
foreach item $buses {
    lassign $item net x1 y1 x2 y2
    if {![dict exists $trunk_x $net]} continue
    set tx [dict get $trunk_x $net]
    if {$tx - 0.3 < $x1 || $tx + 0.3 > $x2 || $y2 - $y1 < 0.36} continue
    via2_at $tx [expr {($y1 + $y2) / 2.0}]
}

paint_cuts

# Ports, in the schematic's order, on the trunks' landings at the left of each bus
proc port_on {net index} {
    global buses
    foreach item $buses {
        lassign $item name x1 y1 x2 y2
        if {$name ne $net} continue
        pin $net $index $x1 $y1 [expr {$x1 + 0.5}] $y2
        return
    }
    error "no bus for $net"
}
set index 1
foreach net {ibias nbias ncas pbias pcas vdda vss} {
    if {$net eq "ibias" || $net eq "ncas"} {
        # these two have no bus of their own across a row, so the label sits on the trunk
        set tx [dict get $trunk_x $net]
        box values [fmt [expr {$tx - 0.25}]]um [fmt 0.2]um [fmt [expr {$tx + 0.25}]]um [fmt 0.7]um
        label $net FreeSans 0.5 0 0 0 c metal3
        port make $index
    } else {
        port_on $net $index
    }
    incr index
}

select top cell
writeall force bias {*}[cellname list children bias]
gds write bias
quit -noprompt
