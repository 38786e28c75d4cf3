# OTA2, the second integrator's folded-cascode OTA, drawn with the kit's device generators

set cell ota2

# Sizes as in cells/ota2.spice: total width, length, fingers
array set size {
    tail     {160 2 16}
    tail_cas {256 1 16}
    input    {50 0.5 8}
    sink     {104 2 16}
    cm_sink  {18 1 4}
    ncas     {20 0.5 8}
    pcas     {80 1 8}
    load     {50 2 8}
}

source [file join [file dirname [info script]] folded_cascode.tcl]
