# Second integrator layout, drawn from the kit's device generators around the ota2 cell

# Drawn as integrator 1 is: a device row whose terminals rise to met3 tracks, the
# unit array under the OTA, and one bootstrapped switch a side beside the array.

snap internal
source [file join [file dirname [info script]] tracks.tcl]

# The last run's cells are deleted first, because load would read them back from disk.
foreach old [glob -nocomplain integrator2.mag integrator2_boot_*.mag] { file delete $old }
ota_read integrator2 ota2

# Unit array
# a and b are the sampling units, c and d the integration units, four of each,
# in the same pattern as integrator 1. As in the adder, every net has a spine on
# both sides and the two sides share each channel track.
array_setup 5.97 8.0
set array_mirror 1
set array_pattern {{a c d b} {c a b d} {b d c a} {d b a c}}
set array_nets {
    a {xcsp topp botp} b {xcsn topn botn} c {xcip sump x2p} d {xcin sumn x2n}
}
set array_tracks {{botp botn} {x2p x2n} {topp topn} {} {sump sumn}}
set array_left_spines {sump sumn topp topn botp botn x2p x2n}
set array_right_spines {sumn sump topn topp botn botp x2n x2p}

# Top cell
set boot_cell integrator2_boot_w100
set boot_size [dict create $boot_cell [switch_boot $boot_cell 1]]

routing_reset
load integrator2
snap internal
set row_top 19.0

# Device row: positive side, common-mode loop, negative side
# The negative side is the mirror image of the positive one.
set x 0.0
set x [group nfet_01v8 vss $x $row_top {
    {xstopp 1 0.15 vcmi ph1 topp} {xssump 1 0.15 sump ph2 topp}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xscpn 3 0.15 vcm ph2d botp}
}]
set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xscpp 3 0.35 vcm ph2db botp}
}]

set x [cmfb_row $x $row_top x2p x2n]

set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xscnp 3 0.35 botn ph2db vcm}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xscnn 3 0.15 botn ph2d vcm}
}]
set x [group nfet_01v8 vss [expr {$x + 2.0}] $row_top {
    {xssumn 1 0.15 topn ph2 sumn} {xstopn 1 0.15 topn ph1 vcmi}
}]
set centre [expr {$x / 2.0}]

# Above the tracks: the array with ota2 on top of it
set array_left [expr {$centre - [array_width] / 2.0}]
set array_right [expr {$centre + [array_width] / 2.0}]
array_pins $array_left
set ota_ports {inp sump inn sumn outp x2n outn x2p cmfb cmfb nbias nbias ncas ncas pbias pbias pcas pcas vdda vdda vss vss}
ota_pins integrator2 ota2
boot_pins [list [list xsinp $boot_cell x1p botp ph1d]] [list [list xsinn $boot_cell x1n botn ph1d]]

lassign [route [expr {$row_top + 13.0}] {} {x2p topp sump cmfb sumn topn x2n} {botp botn}] tracks_top
set array_bottom [expr {$tracks_top + 2.0}]
set array_top [expr {[cap_array $array_left $array_bottom] + $unit_h / 2.0}]
set heights [dict create array $array_bottom array_dummy [expr {$array_bottom + $unit_h / 2.0}]]
boot_place $array_bottom
ota_place ota2 [expr {$array_top + 3.0}]
drop $heights

label_ports integrator2 {
    x1p x1n ph1 ph1b ph2 ph2b ph1d ph2d ph2db vcm vcmi x2p x2n
    nbias ncas pbias pcas vdda vss
}
save_block integrator2 ota2
