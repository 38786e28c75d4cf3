# Floorplan of the folded-cascode OTAs whose loads and PMOS cascodes take pbias and pcas
# directly (ota2, ota_adder). The calling script sets cell and the size array first.

drc off
file delete -force $cell.mag $cell.gds
load $cell -force
box values 0 0 0 0

source [file join [file dirname [info script]] fingers.tcl]

# Floorplan
# The width is rounded to 10 nm so that the centre line and its mirror stay on the grid.
set edge_x 3.8
set gap 2.5
set top_row [expr {2 * [key_width load 0] + [key_width tail 0] + 2 * $gap}]
set cell_w [expr {ceil((max($top_row, [key_width sink 1]) + 2 * $edge_x) * 100.0) / 100.0}]
set xc [expr {$cell_w / 2.0}]
set col_a {0.4 1.4}
set col_b {2.0 3.0}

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

# Buses of a device spread evenly over its finger width: lane k of n
proc lane {name k n} {
    return [expr {([prop $name w] * ($k + 0.5)) / $n}]
}

proc lane_height {name n} {
    return [expr {min(1.0, [prop $name w] / $n - 0.35)}]
}

# Rows, bottom up
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

device xms $nfet sink 1 [centred sink 1] 2.3 viagb 100
device xmc $nfet cm_sink 1 [centred cm_sink 1] [expr {[top_edge xms] + 1.2}] viagb 100
set row_y [expr {[top_edge xmc] + 1.2}]
device xmncp $nfet ncas 0 $edge_x $row_y
device xmncn $nfet ncas 0 [beside ncas] $row_y
device xmi $pfet_lvt input 1 [centred input 1] [expr {[top_edge xmncp] + 1.0}] viagb 100

# Cascodes top-aligned on one gate row, tail and loads bottom-aligned on another.
# The tail cascode is split in two halves, each in its own tap ring, as in OTA1.
set row_y [expr {[top_edge xmi] + 2.5}]
set half [expr {[fingers_of tail_cas] / 2}]
set half_w [span [length_of tail_cas] $half]
device xmtca $pfet_lvt tail_cas 0 [expr {$xc - $half_w - 0.25}] $row_y nf $half
device xmtcb $pfet_lvt tail_cas 0 [expr {$xc + 0.25}] $row_y nf $half
set row_top [top_edge xmtca]
set row_y [expr {$row_top - [key_height pcas $pfet_lvt]}]
device xmpcp $pfet_lvt pcas 0 $edge_x $row_y
device xmpcn $pfet_lvt pcas 0 [beside pcas] $row_y
set row_y [expr {$row_top + 0.8}]
device xmpp $pfet load 0 $edge_x $row_y viagt 100
device xmt $pfet tail 0 [centred tail 0] $row_y viagt 100
device xmpn $pfet load 0 [beside load] $row_y viagt 100

set cell_h [expr {max([top_edge xmt], [top_edge xmpp]) + 2.3}]

# Trunk columns: the tail beside the wider of the pair and the tail cascode, tail0 between
# the p load and the tail
set x [expr {min([prop xmtca x], [prop xmi x])}]
set tail_x [list [expr {$x - 1.5}] [expr {$x - 0.5}]]
set x [expr {([right_edge xmpp] + [prop xmt x]) / 2.0}]
set tail0_x [list [expr {$x - 0.5}] [expr {$x + 0.5}]]

# Rails and the shared well of the loads and cascodes
rect m2 0 0 $cell_w 1.5
set vdda_y1 [expr {$cell_h - 1.5}]
rect m2 0 $vdda_y1 $cell_w $cell_h
rect nwell [expr {$edge_x - 0.265}] [expr {[prop xmpcp y] - 0.265}] \
    [expr {$cell_w - $edge_x + 0.265}] [expr {$cell_h - 2.3 + 0.265}]

# Folding sinks
set order [unit_order sink]
set h [lane_height xms 3]
set vss_sink [sd_bus xms [unit_sources $order] [lane xms 0 3] $h]
rect m2 [prop xms x] 1.5 [right_edge xms] [lindex $vss_sink 1]
ring_tie xms [prop xms y]
set fold(sink,p) [sd_bus xms [unit_drains $order A] [lane xms 1 3] $h [lindex $col_b 0]]
set fold(sink,n) [sd_bus xms [unit_drains $order B] [lane xms 2 3] $h {} [mirror [lindex $col_b 0]]]
set nbias_y [gate_bus xms [seq 1 [expr {[prop xms nf] - 2}]] top 1 0]
dummy_tie xms 0 0
dummy_tie xms [expr {[prop xms nf] - 1}] [prop xms nf]

# Common-mode sinks
set order [unit_order cm_sink]
set h [lane_height xmc 3]
set vss_cm [sd_bus xmc [unit_sources $order] [lane xmc 0 3] $h [lindex $col_a 0] [mirror [lindex $col_a 0]]]
foreach x [list [expr {[prop xmc x] + 0.35}] [expr {[right_edge xmc] - 0.35}]] {
    rect m2 [expr {$x - 0.16}] [expr {[prop xmc y] - 0.16}] [expr {$x + 0.16}] [lindex $vss_cm 1]
    via_at $x [prop xmc y]
}
set fold(cm,p) [sd_bus xmc [unit_drains $order A] [lane xmc 1 3] $h [lindex $col_b 0]]
set fold(cm,n) [sd_bus xmc [unit_drains $order B] [lane xmc 2 3] $h {} [mirror [lindex $col_b 0]]]
set cmfb_y [gate_bus xmc [seq 1 [expr {[prop xmc nf] - 2}]] top 1 {} $cell_w]
dummy_tie xmc 0 0
dummy_tie xmc [expr {[prop xmc nf] - 1}] [prop xmc nf]

# NMOS cascodes
set last [prop xmncp nf]
set h [lane_height xmncp 2]
set fold(cas,p) [sd_bus xmncp [seq 0 $last 2] [lane xmncp 0 2] $h [lindex $col_b 0]]
set out(cas,p) [sd_bus xmncp [seq 1 $last 2] [lane xmncp 1 2] $h 0]
set fold(cas,n) [sd_bus xmncn [seq 0 $last 2] [lane xmncn 0 2] $h {} [mirror [lindex $col_b 0]]]
set out(cas,n) [sd_bus xmncn [seq 1 $last 2] [lane xmncn 1 2] $h {} $cell_w]
gate_bus xmncp [seq 0 [expr {$last - 1}]] top 1 0
set ncas_y [gate_bus xmncn [seq 0 [expr {$last - 1}]] top 1 [prop xmncp x]]

# Input pair: A units are xmip (inp, drains on foldn), B units are xmin (inn, drains on foldp)
set order [unit_order input]
set h [lane_height xmi 3]
set fold(input,p) [sd_bus xmi [unit_drains $order B] [lane xmi 0 3] $h [lindex $col_b 0]]
set fold(input,n) [sd_bus xmi [unit_drains $order A] [lane xmi 1 3] $h {} [mirror [lindex $col_b 0]]]
set tail_in [sd_bus xmi [unit_sources $order] [lane xmi 2 3] $h \
    [lindex $tail_x 0] [mirror [lindex $tail_x 0]]]
set inp_y [gate_bus xmi [unit_fingers $order A] top 0 0]
set inn_y [gate_bus xmi [unit_fingers $order B] bottom 0 {} $cell_w]
dummy_tie xmi 0 0
dummy_tie xmi [expr {[prop xmi nf] - 1}] [prop xmi nf]

# The pair's well ring is its body, so it goes to the tail trunks
set ring_y [prop xmi y]
rect m1 [lindex $tail_x 1] [expr {$ring_y - 0.115}] [expr {[prop xmi x] + 0.1}] [expr {$ring_y + 0.115}]
rect m1 [expr {[right_edge xmi] - 0.1}] [expr {$ring_y - 0.115}] [mirror [lindex $tail_x 1]] [expr {$ring_y + 0.115}]

# Tail cascode and PMOS cascodes, whose gates make one pcas line out to the right edge
foreach name {xmtca xmtcb} {
    set last [prop $name nf]
    set tail0_cas [sd_bus $name [seq 0 $last 2] [expr {[prop $name w] - 2.0}] 1.5 \
        [lindex $tail0_x 0] [mirror [lindex $tail0_x 0]]]
    set tail_cas [sd_bus $name [seq 1 $last 2] 2.0 1.5 [lindex $tail_x 0] [mirror [lindex $tail_x 0]]]
    gate_bus $name [seq 0 [expr {$last - 1}]] top 1
}
set last [prop xmpcp nf]
set top(cas,p) [sd_bus xmpcp [seq 0 $last 2] [expr {[prop xmpcp w] - 2.0}] 1.0 [lindex $col_a 0]]
set out(load,p) [sd_bus xmpcp [seq 1 $last 2] 2.0 1.0 [lindex $col_a 0]]
set top(cas,n) [sd_bus xmpcn [seq 0 $last 2] [expr {[prop xmpcn w] - 2.0}] 1.0 {} [mirror [lindex $col_a 0]]]
set out(load,n) [sd_bus xmpcn [seq 1 $last 2] 2.0 1.0 {} [mirror [lindex $col_a 0]]]
gate_bus xmpcp [seq 0 [expr {$last - 1}]] top 1 {} [gate_x xmtca 0]
set pcas_y [gate_bus xmpcn [seq 0 [expr {$last - 1}]] top 1 [gate_x xmtca 0] $cell_w]

# Tail and loads, sources on the vdda rail through a met2 plate, gates on one pbias line
# out to the left edge
set tail0_top [sd_bus xmt [seq 1 [prop xmt nf] 2] 1.5 1.0 [lindex $tail0_x 0] [mirror [lindex $tail0_x 0]]]
set top(load,p) [sd_bus xmpp [seq 1 [prop xmpp nf] 2] 1.5 1.0 [lindex $col_a 0]]
set top(load,n) [sd_bus xmpn [seq 1 [prop xmpn nf] 2] 1.5 1.0 {} [mirror [lindex $col_a 0]]]
foreach name {xmpp xmt xmpn} {
    set supply [sd_bus $name [seq 0 [prop $name nf] 2] [expr {[prop $name w] - 1.5}] 1.5]
    rect m2 [prop $name x] [lindex $supply 0] [right_edge $name] $cell_h
    ring_tie $name [top_edge $name]
}
set pbias_y [gate_bus xmpp [seq 0 [expr {[prop xmpp nf] - 1}]] bottom 1 0 [gate_x xmpn 0]]
gate_bus xmt [seq 0 [expr {[prop xmt nf] - 1}]] bottom 1
gate_bus xmpn [seq 0 [expr {[prop xmpn nf] - 1}]] bottom 1

# Trunks, the p side on the left and the n side mirrored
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

paint_cuts

# Ports, in the schematic's order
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
quit -noprompt
