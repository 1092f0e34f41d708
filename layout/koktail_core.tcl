# koktail_core layout: the array and its periphery, abutted, with the core's pins and abstract

set bits 16
set words 16
set width 3.56
set height 2.26

# pins of the periphery at the core's outer edge: the slices' bottom and the control block's
set column_bottom -15.15
set control_bottom {CLK 63.90 A0 66.00 A1 66.80 WE 78.50 CE 79.50 A2 83.00 A3 83.50}
set control_low -40.39

source layout/common.tcl

# a pin: metal, its label and its port, in the order of the core's subcircuit
set order 0
proc pin {name layer x1 y1 x2 y2 class {use signal}} {
    global order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr order]
    port class $class
    port use $use
}

drc off
snap internal
# the blocks keep their own implants and markers as their scripts wrote them
gds readonly true
gds read build/gds/kt_array.gds
gds read build/gds/koktail_periphery.gds
load koktail_core

# blocks, both drawn in the array's coordinates
box 0 0 0 0
getcell kt_array child 0 0
box 0 0 0 0
getcell koktail_periphery child 0 0

# pins, in the subcircuit's order
foreach net {CLK CE WE A0 A1 A2 A3} {
    set x [dict get $control_bottom $net]
    pin $net m3 [expr {$x - 0.10}] $control_low [expr {$x + 0.10}] [expr {$control_low + 0.20}] input
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $width + 1.87}]
    pin DIN$bit m2 $x $column_bottom [expr {$x + 0.20}] [expr {$column_bottom + 0.20}] input
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $width + 3.00}]
    pin DOUT$bit m3 $x $column_bottom [expr {$x + 0.20}] [expr {$column_bottom + 0.20}] output
}
pin VDD m1 62.76 -0.40 63.06 -0.20 inout power
pin VDDA m2 -0.59 2.16 -0.21 2.36 inout power
pin VSS m1 -1.50 -0.08 -1.20 0.08 inout ground
# the boosted wordline rail, brought out only for the n-well junction that simulation adds to it
pin VWL m4 97.10 -7.90 97.30 -6.70 inout

# inner nets that the core's testbench probes or sets, labelled so that they keep their names
for {set word 0} {$word < $words} {incr word} {
    foreach {name low high} {WWL 1.12 1.33 RWL 1.76 1.97} {
        set y1 [row_y $word $low]
        set y2 [row_y $word $high]
        tag $name$word m2 63.30 [expr {min($y1, $y2)}] 63.50 [expr {max($y1, $y2)}]
    }
}
cell_labels xarray_

# output
# No Magic DRC here: Magic rebuilds the implants and markers of the array's tail from the GDS it
# reads and flags them, while the GDS written back keeps them as drawn. The blocks are checked by
# their own scripts, and the kit's deck checks the assembled core in signoff/koktail_core.toml.
select top cell
puts "koktail_core: bounding box [box values]"

file mkdir build/gds build/lef
gds write build/gds/koktail_core.gds
lef write build/lef/koktail_core.lef -hide
quit -noprompt
