# OTA1, the first integrator's folded-cascode OTA, drawn with the kit's device generators

drc off
file delete -force ota1.mag ota1.gds
load ota1 -force
box values 0 0 0 0

# Sizes as in cells/ota1.spice: total width, length, fingers
array set size {
    tail     {480 2 24}
    tail_cas {768 1 24}
    input    {150 0.5 12}
    sink     {272 2 16}
    cm_sink  {48 1 4}
    ncas     {40 0.5 8}
    pcas     {160 0.5 8}
    load     {200 1 10}
    branch   {9.1 2 1}
    cas_branch {7.25 2 1}
    diode    {20 1 1}
    replica  {20 1 1}
    cas_diode {1.87 0.5 1}
}
set decoupling 15

source [file join [file dirname [info script]] fingers.tcl]

# Floorplan
set edge_x 3.8
set gap 2.5
set bias_gap 1.0
set bias_w [expr {[key_width replica 0] + 0.8 + [key_width cas_diode 0] + $bias_gap}]
set top_row [expr {2 * [key_width load 0] + [key_width tail 0] + 2 * $gap + 2 * $bias_w}]
set cell_w [expr {max($top_row, [key_width sink 1]) + 2 * $edge_x}]
set xc [expr {$cell_w / 2.0}]
set col_a {0.4 1.4}

# Fold trunks run just outside the sinks when the NMOS cascodes fit beside them,
# otherwise along the cell edge.
set fold_x [expr {[centred sink 1] - 2.0}]
if {$fold_x >= $edge_x + [key_width ncas 0] + 1.0} {
    set col_b [list $fold_x [expr {$fold_x + 1.0}]]
    set cas_reach(p) [list {} [lindex $col_b 1]]
    set cas_reach(n) [list [mirror [lindex $col_b 1]] {}]
} else {
    set col_b {2.0 3.0}
    set cas_reach(p) [list [lindex $col_b 0] {}]
    set cas_reach(n) [list {} [mirror [lindex $col_b 0]]]
}

# Rows, bottom up
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

device xms $nfet sink 1 [centred sink 1] 2.3 viagb 100
device xmc $nfet cm_sink 1 [centred cm_sink 1] [expr {[top_edge xms] + 1.2}] viagb 100

# Bias sinks of the load and cascode gates, beside the common-mode sinks on their vss bus.
# Their drains rise to the top rows through the empty columns between the cascodes.
set branch_x 27.0
device xmbc $nfet cas_branch 0 $branch_x [prop xmc y]
device xmbl $nfet branch 0 [expr {[mirror $branch_x] - [key_width branch 0]}] [prop xmc y]

middle_rows

# Tail, loads and their bias devices bottom-aligned on the top row
set row_y [expr {$row_top + 0.8}]
device xmpp $pfet load 0 $edge_x $row_y viagt 100
device xmrt $pfet replica 0 [expr {[right_edge xmpp] + $bias_gap}] $row_y
device xmrd $pfet_lvt cas_diode 0 [expr {[right_edge xmrt] + 0.8}] $row_y
device xmt $pfet tail 0 [centred tail 0] $row_y viagt 100
device xmpn $pfet load 0 [beside load] $row_y viagt 100
device xmld $pfet diode 0 [expr {[prop xmpn x] - $bias_gap - [key_width diode 0]}] $row_y

set cell_h [expr {max([top_edge xmt], [top_edge xmpp]) + 2.3}]

# Trunk columns between the rows' devices
set tail_x [list [expr {[prop xmtca x] - 1.5}] [expr {[prop xmtca x] - 0.5}]]
set tail0_x [expr {([right_edge xmrd] + [prop xmt x]) / 2.0}]
set tail0_x [list [expr {$tail0_x - 0.5}] [expr {$tail0_x + 0.5}]]

# Rails and the shared well of the loads and cascodes
rect m2 0 0 $cell_w 1.5
set vdda_y1 [expr {$cell_h - 1.5}]
rect m2 0 $vdda_y1 $cell_w $cell_h
rect nwell [expr {$edge_x - 0.265}] [expr {[prop xmpcp y] - 0.265}] \
    [expr {$cell_w - $edge_x + 0.265}] [expr {$cell_h - 2.3 + 0.265}]

# Folding sinks
set order [unit_order sink]
set vss_sink [sd_bus xms [unit_sources $order] 1.0 1.0]
rect m2 [prop xms x] 1.5 [right_edge xms] [lindex $vss_sink 1]
ring_tie xms [prop xms y]
set fold(sink,p) [sd_bus xms [unit_drains $order A] [expr {[prop xms w] * 0.42}] 1.0 [lindex $col_b 0]]
set fold(sink,n) [sd_bus xms [unit_drains $order B] [expr {[prop xms w] * 0.65}] 1.0 {} [mirror [lindex $col_b 0]]]
set nbias_y [gate_bus xms [seq 1 [expr {[prop xms nf] - 2}]] top 1 0]
dummy_tie xms 0 0
dummy_tie xms [expr {[prop xms nf] - 1}] [prop xms nf]

# Common-mode sinks
set order [unit_order cm_sink]
set vss_cm [sd_bus xmc [unit_sources $order] 1.0 1.0 [lindex $col_a 0] [mirror [lindex $col_a 0]]]
foreach x [list [expr {[prop xmc x] + 0.35}] [expr {[right_edge xmc] - 0.35}]] {
    rect m2 [expr {$x - 0.16}] [expr {[prop xmc y] - 0.16}] [expr {$x + 0.16}] [lindex $vss_cm 1]
    via_at $x [prop xmc y]
}
set fold(cm,p) [sd_bus xmc [unit_drains $order A] [expr {[prop xmc w] * 0.45}] 1.0 [lindex $col_b 0]]
set fold(cm,n) [sd_bus xmc [unit_drains $order B] [expr {[prop xmc w] * 0.78}] 1.0 {} [mirror [lindex $col_b 0]]]
set cmfb_y [gate_bus xmc [seq 1 [expr {[prop xmc nf] - 2}]] top 1 {} $cell_w]
dummy_tie xmc 0 0
dummy_tie xmc [expr {[prop xmc nf] - 1}] [prop xmc nf]

# Bias sinks: sources on the common-mode sinks' vss bus, gates down to nbias
foreach name {xmbc xmbl} {
    sd_bus $name {0} 1.0 1.0
    sd_bus $name {1} 2.5 0.6
    set x [gate_x $name 0]
    set y [gate_bus $name {0} bottom 1]
    rect m2 [expr {$x - 0.2}] [expr {$nbias_y - 0.2}] [expr {$x + 0.2}] $y
}

# NMOS cascodes
set last [prop xmncp nf]
set fold(cas,p) [sd_bus xmncp [seq 0 $last 2] 1.2 1.0 {*}$cas_reach(p)]
set out(cas,p) [sd_bus xmncp [seq 1 $last 2] 3.6 1.0 0]
set fold(cas,n) [sd_bus xmncn [seq 0 $last 2] 1.2 1.0 {*}$cas_reach(n)]
set out(cas,n) [sd_bus xmncn [seq 1 $last 2] 3.6 1.0 {} $cell_w]
gate_bus xmncp [seq 0 [expr {$last - 1}]] top 1 0
set ncas_y [gate_bus xmncn [seq 0 [expr {$last - 1}]] top 1 [prop xmncp x]]

# Input pair: A units are xmip (inp, drains on foldn), B units are xmin (inn, drains on foldp)
set order [unit_order input]
set fold(input,p) [sd_bus xmi [unit_drains $order B] 2.0 0.8 [lindex $col_b 0]]
set fold(input,n) [sd_bus xmi [unit_drains $order A] 4.5 0.8 {} [mirror [lindex $col_b 0]]]
set tail_in [sd_bus xmi [unit_sources $order] [expr {[prop xmi w] - 3.5}] 1.5 \
    [lindex $tail_x 0] [mirror [lindex $tail_x 0]]]
input_gates $order

# Tail cascode and PMOS cascodes
foreach name {xmtca xmtcb} {
    set last [prop $name nf]
    set tail0_cas [sd_bus $name [seq 0 $last 2] [expr {[prop $name w] - 2.0}] 1.5 \
        [lindex $tail0_x 0] [mirror [lindex $tail0_x 0]]]
    set tail_cas [sd_bus $name [seq 1 $last 2] 2.0 1.5 [lindex $tail_x 0] [mirror [lindex $tail_x 0]]]
    set pcas_y [gate_bus $name [seq 0 [expr {$last - 1}]] top 1]
}
rect m2 [gate_x xmtca 0] [expr {$pcas_y - 0.2}] [gate_x xmtcb [expr {[prop xmtcb nf] - 1}]] [expr {$pcas_y + 0.2}]
set last [prop xmpcp nf]
set top(cas,p) [sd_bus xmpcp [seq 0 $last 2] [expr {[prop xmpcp w] - 2.0}] 1.0 [lindex $col_a 0]]
set out(load,p) [sd_bus xmpcp [seq 1 $last 2] 2.0 1.0 [lindex $col_a 0]]
set top(cas,n) [sd_bus xmpcn [seq 0 $last 2] [expr {[prop xmpcn w] - 2.0}] 1.0 {} [mirror [lindex $col_a 0]]]
set out(load,n) [sd_bus xmpcn [seq 1 $last 2] 2.0 1.0 {} [mirror [lindex $col_a 0]]]
set cas_gate_y [gate_bus xmpcp [seq 0 [expr {$last - 1}]] top 1]
gate_bus xmpcn [seq 0 [expr {$last - 1}]] top 1

# Tail and loads, sources on the vdda rail through a met2 plate
set tail0_top [sd_bus xmt [seq 1 [prop xmt nf] 2] 1.5 1.0 [lindex $tail0_x 0] [mirror [lindex $tail0_x 0]]]
set top(load,p) [sd_bus xmpp [seq 1 [prop xmpp nf] 2] 1.5 1.0 [lindex $col_a 0]]
set top(load,n) [sd_bus xmpn [seq 1 [prop xmpn nf] 2] 1.5 1.0 {} [mirror [lindex $col_a 0]]]
set reach(xmpp) [list {} [gate_x xmrt 0]]
set reach(xmt) {{} {}}
set reach(xmpn) [list [gate_x xmld 0] {}]
foreach name {xmpp xmt xmpn} {
    set supply [sd_bus $name [seq 0 [prop $name nf] 2] [expr {[prop $name w] - 1.5}] 1.5]
    rect m2 [prop $name x] [lindex $supply 0] [right_edge $name] $cell_h
    ring_tie $name [top_edge $name]
    set gate_y($name) [gate_bus $name [seq 0 [expr {[prop $name nf] - 1}]] bottom 1 {*}$reach($name)]
}

# pbias and pcas leave on a track between the two rows, because the load and
# cascode gates hold the ends of both rows' gate lines.
set track_y [expr {$row_top + 0.4}]
set x [gate_x xmt 0]
rect m2 0 [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$gate_y(xmt) + 0.2}]
set x [gate_x xmtcb [expr {[prop xmtcb nf] - 1}]]
rect m2 [expr {$x - 0.2}] [expr {$pcas_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$track_y - 0.2}] $cell_w [expr {$track_y + 0.2}]

# Load gate: the diode xmld beside the n load, the replica xmrt beside the p load
set load_gate_y [gate_bus xmrt {0} bottom 1]
gate_bus xmld {0} bottom 1 [expr {[strip_x xmld 0] - 0.16}]
set drain [sd_bus xmld {0} 0.5 0.6]
set x [strip_x xmld 0]
rect m2 [expr {$x - 0.16}] [expr {$load_gate_y - 0.2}] [expr {$x + 0.16}] [lindex $drain 1]
foreach {name strip} {xmrt 0 xmld 1} {
    set source [sd_bus $name [list $strip] [expr {[prop $name w] - 0.5}] 0.6]
    set x [strip_x $name $strip]
    rect m2 [expr {$x - 0.16}] [lindex $source 0] [expr {$x + 0.16}] $cell_h
}

# Cascode gate: the lvt diode xmrd on the replica's drain
sd_bus xmrt {1} 0.325 0.5 {} [strip_x xmrd 0]
sd_bus xmrd {0} 0.325 0.5
sd_bus xmrd {1} 0.325 0.5
set x [strip_x xmrd 1]
set y [gate_bus xmrd {0} bottom 0 {} [expr {$x + 0.16}]]
set riser_y [expr {[top_edge xmrd] + 0.4}]
rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$riser_y + 0.185}]
via2_at $x $riser_y
via3_at $x $riser_y
rect m4 [expr {$x - 0.2}] [expr {$cas_gate_y - 0.2}] [expr {$x + 0.2}] [expr {$riser_y + 0.2}]
via3_at $x $cas_gate_y

# The two gates cross the rows on met3, over the tail and its cascode.
foreach y [list $load_gate_y $cas_gate_y] x1 [list [gate_x xmrt 0] [gate_x xmpcp [expr {[prop xmpcp nf] - 1}]]] \
        x2 [list [gate_x xmld 0] [gate_x xmpcn 0]] {
    via2_at $x1 $y
    via2_at $x2 $y
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Bias sink drains rise to the gates, xmbc on met3 and xmbl on met4
set x [strip_x xmbc 1]
set y [expr {[diff_bottom xmbc] + 2.5}]
via2_at $x $y
rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cas_gate_y + 0.2}]
set x [strip_x xmbl 1]
set y [expr {[diff_bottom xmbl] + 2.5}]
via2_at $x $y
via3_at $x $y
rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$load_gate_y + 0.2}]
via3_at $x $load_gate_y

# Decoupling over the tail, top plates on the gates and bottom plates up to the vdda rail
# The generator draws the bottom plate's met4 strip 1.36 to 1.84 um right of the capacitor.
set mim_y [expr {$row_top + 3.3}]
set mim_w [expr {$decoupling + 1.86}]
foreach name {xcc xcl} x [list [expr {[prop xmt x] + 2.0}] [expr {[right_edge xmt] - 2.0 - $mim_w}]] \
        y [list $cas_gate_y $load_gate_y] {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $decoupling
    dict set p l $decoupling
    box values [fmt $x]um [fmt $mim_y]um [fmt $x]um [fmt $mim_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set xt [expr {$x + 0.2 + $decoupling / 2.0}]
    rect m4 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$mim_y + 1.0}]
    via3_at $xt $y
    set xb [expr {$x + $decoupling + 1.6}]
    set ys [expr {$cell_h - 0.75}]
    rect m4 [expr {$xb - 0.2}] [expr {$mim_y + $decoupling}] [expr {$xb + 0.2}] [expr {$ys + 0.2}]
    via3_at $xb $ys
    via2_at $xb $ys
}

side_trunks

paint_cuts

finish_ota ota1 $track_y $track_y
quit -noprompt
