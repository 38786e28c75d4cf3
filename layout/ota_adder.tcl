# The adder's folded-cascode OTA, drawn with the kit's device generators

set cell ota_adder

# Sizes as in cells/ota_adder.spice: total width, length, fingers
array set size {
    tail     {200 2 16}
    tail_cas {320 1 16}
    input    {62.4 0.5 8}
    sink     {130 2 16}
    cm_sink  {22.5 1 4}
    ncas     {25 0.5 8}
    pcas     {100 1 8}
    load     {62.4 2 8}
}

source [file join [file dirname [info script]] folded_cascode.tcl]
