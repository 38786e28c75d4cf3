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
middle_rows

# Tail and loads bottom-aligned on the top row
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
input_gates $order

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

side_trunks

paint_cuts

finish_ota $cell $pbias_y $pcas_y
quit -noprompt
