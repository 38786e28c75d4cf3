# First integrator layout, drawn from the kit's device generators around the ota1 cell

# The switches, the DAC and the common-mode loop sit in one row, and every terminal
# rises on met2 to a horizontal met3 track, one net a piece of track. Above the
# tracks the unit capacitor array sits in the middle under ota1, with each side's
# bootstrapped switches in a staircase beside them, and these drop onto the tracks
# on met4. Lengths are in um on a 5 nm grid.

snap internal
source [file join [file dirname [info script]] tracks.tcl]

# The last run's cells are deleted first, because load would read them back from disk.
foreach old [glob -nocomplain integrator1.mag integrator1_boot_*.mag] { file delete $old }
ota_read integrator1 ota1
if {!$ota_found} { exit 1 }

# Unit capacitor array
# a and b are the positive and negative input units, c and d the integration
# capacitors. Each row holds one unit of each kind, mirrored about the centre line,
# and the channel above a row carries that row's eight nets.
array_setup 11.2 9.0
set array_pattern {{a c d b} {c a b d} {b d c a} {d b a c}}
set array_nets {
    a {xcup topp botp} b {xcun topn botn} c {xcip sump x1p} d {xcin sumn x1n}
}
set array_numbered {botp botn}
set array_tracks {botp botn x1p x1n sump sumn topp topn}
set array_left_spines {sump botp0 botp1 topp botp2 botp3 x1p}
set array_right_spines {sumn botn0 botn1 topn botn2 botn3 x1n}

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
    {xstopp 2 0.15 vcmi ph1 topp} {xssump 4 0.15 sump ph2 topp}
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

set x [cmfb_row $x $row_top x1p x1n]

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
    {xssumn 4 0.15 topn ph2 sumn} {xstopn 2 0.15 topn ph1 vcmi}
    {xsrnn0 1 0.15 botn0 dacp0 vrefn} {xsrnn1 1 0.15 botn1 dacp1 vrefn}
    {xsrnn2 1 0.15 botn2 dacp2 vrefn} {xsrnn3 1 0.15 botn3 dacp3 vrefn}
}]
set centre [expr {$x / 2.0}]

# Above the tracks: the array in the middle with ota1 on top of it, and the
# bootstrapped switches of each side in a staircase beside them.
set array_left [expr {$centre - [array_width] / 2.0}]
set array_right [expr {$centre + [array_width] / 2.0}]
array_pins $array_left
set ota_ports {inp sump inn sumn outp x1n outn x1p cmfb cmfb nbias nbias ncas ncas pbias pbias pcas pcas vdda vdda vss vss}
ota_pins integrator1 ota1

set boot_w100 integrator1_boot_w100
set boot_w042 integrator1_boot_w042
boot_pins [list \
    [list xsinp0 $boot_w100 vinp botp0 ph1d] [list xsinp1 $boot_w100 vinp botp1 ph1d] \
    [list xsinp2 $boot_w100 vinp botp2 ph1d] [list xsinp3 $boot_w100 vinp botp3 ph1d] \
    [list xsrsp $boot_w042 x2n botrp ph1d] \
] [list \
    [list xsinn0 $boot_w100 vinn botn0 ph1d] [list xsinn1 $boot_w100 vinn botn1 ph1d] \
    [list xsinn2 $boot_w100 vinn botn2 ph1d] [list xsinn3 $boot_w100 vinn botn3 ph1d] \
    [list xsrsn $boot_w042 x2p botrn ph1d] \
]

lassign [route [expr {$row_top + 13.0}] {} {sump sumn topp topn x1p cmfb x1n} {botrp botrn}] tracks_top
set array_bottom [expr {$tracks_top + 2.0}]
set array_top [expr {[cap_array $array_left $array_bottom] + $unit_h / 2.0}]
set heights [dict create array $array_bottom array_dummy [expr {$array_bottom + $unit_h / 2.0}]]
boot_place $array_bottom
ota_place ota1 [expr {$array_top + 3.0}]
drop $heights

label_ports integrator1 {
    vinp vinn x2p x2n dacp0 dacp1 dacp2 dacp3 dacpb0 dacpb1 dacpb2 dacpb3
    dacn0 dacn1 dacn2 dacn3 dacnb0 dacnb1 dacnb2 dacnb3
    ph1 ph1b ph2 ph2b ph1d ph2d ph2db vrefp vrefn vcm vcmi x1p x1n
    nbias ncas pbias pcas vdda vss
}
save_block integrator1 ota1
