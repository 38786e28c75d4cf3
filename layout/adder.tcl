# Feed-forward adder layout, drawn from the kit's device generators around the ota_adder cell

# Drawn as the integrators are: a device row whose terminals rise to met3 tracks,
# the capacitor array under the OTA, and each side's bootstrapped switches in a
# staircase beside the array.

snap internal
source [file join [file dirname [info script]] tracks.tcl]

# The last run's cells are deleted first, because load would read them back from disk.
foreach old [glob -nocomplain adder.mag adder_boot_*.mag] { file delete $old }
ota_read adder ota_adder

# Capacitor array
# Each branch is two capacitors of its own size rather than a count of units,
# because 0.503 of Cf needs over a hundred units. The two of a kind stand point
# symmetric about the centre, and the negative side is the mirror image of the
# positive one, so every branch has its centroid in the middle. f and g are the
# feedback capacitors, a and b the x1 branch, c and d the x2 branch, u and v the
# input branch, and every slot and dummy has the feedback capacitor's size.
# Every net has a spine on both sides, so the positive units of a row (in its one
# half) and the negative ones (in the other) share each channel track, and both
# sides see the same wiring.
array_setup 9.93 8.0
set array_mirror 1
set array_pattern {{f a b g} {c u v d} {d v u c} {g b a f}}
set array_nets {
    f {xcfp sump vn} g {xcfn sumn vp}
    a {xca1p sump b1p 7.02} b {xca1n sumn b1n 7.02}
    c {xca2p sump b2p {4.46 4.45}} d {xca2n sumn b2n {4.46 4.45}}
    u {xcup sump bup 6.97} v {xcun sumn bun 6.97}
}
set array_tracks {{vn vp} {b1p b1n} {b2p b2n} {bup bun} {} {sump sumn}}
set array_left_spines {sump sumn vn vp b1p b1n b2p b2n bup bun}
set array_right_spines {sumn sump vp vn b1n b1p b2n b2p bun bup}

# Top cell
set boot_size [dict create]
foreach {wmain cell} {1 adder_boot_w100 0.5 adder_boot_w050 8 adder_boot_w800} {
    dict set boot_size $cell [switch_boot $cell $wmain]
}

routing_reset
load adder
snap internal
set row_top 19.0

# Device row: positive side, common-mode loop, negative side
# The negative side is the mirror image of the positive one.
set x 0.0
set x [group nfet_01v8 vss $x $row_top {
    {xsrstp 1 0.15 vcmi ph2 sump}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xr1pn 3 0.15 vcm ph2d b1p} {xr2pn 1.5 0.15 vcm ph2d b2p} {xrupn 3 0.15 vcm ph1d bup}
}]
set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xr1pp 3 0.35 vcm ph2db b1p} {xr2pp 1.5 0.35 vcm ph2db b2p} {xrupp 3 0.35 vcm ph1db bup}
}]

set x [cmfb_row $x $row_top vp vn]

set x [group pfet_01v8_lvt vdda [expr {$x + 2.0}] $row_top {
    {xrunp 3 0.35 bun ph1db vcm} {xr2np 1.5 0.35 b2n ph2db vcm} {xr1np 3 0.35 b1n ph2db vcm}
}]
set x [group nfet_01v8_lvt vss [expr {$x + 2.0}] $row_top {
    {xrunn 3 0.15 bun ph1d vcm} {xr2nn 1.5 0.15 b2n ph2d vcm} {xr1nn 3 0.15 b1n ph2d vcm}
}]
set x [group nfet_01v8 vss [expr {$x + 2.0}] $row_top {
    {xsrstn 1 0.15 sumn ph2 vcmi}
}]
set centre [expr {$x / 2.0}]

# Above the tracks: the array with ota_adder on top of it
set array_left [expr {$centre - [array_width] / 2.0}]
set array_right [expr {$centre + [array_width] / 2.0}]
array_pins $array_left
set ota_ports {inp sump inn sumn outp vp outn vn cmfb cmfb nbias nbias ncas ncas pbias pbias pcas pcas vdda vdda vss vss}
ota_pins adder ota_adder

# The output shorts stand at the top of the staircases, nearest the OTA's outputs.
boot_pins [list \
    {xs1p adder_boot_w100 x1p b1p ph1d} {xs2p adder_boot_w050 x2p b2p ph1d} \
    {xsup adder_boot_w100 vinn bup ph2d} {xsshp adder_boot_w800 vp vn ph2} \
] [list \
    {xs1n adder_boot_w100 x1n b1n ph1d} {xs2n adder_boot_w050 x2n b2n ph1d} \
    {xsun adder_boot_w100 vinp bun ph2d} {xsshn adder_boot_w800 vn vp ph2} \
]

lassign [route [expr {$row_top + 13.0}] {} {vn sump cmfb sumn vp} {b1p b1n b2p b2n bup bun}] tracks_top
set array_bottom [expr {$tracks_top + 2.0}]
set array_top [expr {[cap_array $array_left $array_bottom] + $unit_h / 2.0}]
set heights [dict create array $array_bottom array_dummy [expr {$array_bottom + $unit_h / 2.0}]]
boot_place $array_bottom
ota_place ota_adder [expr {$array_top + 3.0}]
drop $heights

label_ports adder {
    x1p x1n x2p x2n vinp vinn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
    vcm vcmi vp vn nbias ncas pbias pcas vdda vss
}
save_block adder ota_adder
