# koktail_periphery layout: row drivers beside the array, column slices under it, control in the corner

set bits 16
set words 16
set width 3.56

# placement, in the array's coordinates (its lower left cell at the origin)
set array_right 56.96
set driver_x 63.30
set driver_bottom -0.60
set control_x 61.00
set control_y -11.00
set control_height 29.39
set column_bottom -15.15

# lines of kt_rowdrv at its bottom edge: name, left x from driver_x and width
set driver_lines {
    VWL 4.30 1.20  ACCW 11.30 0.30  PB0 13.70 0.30  PB1 14.30 0.30  PB2 15.12 0.30  PB3 15.72 0.30
    PA0 16.72 0.30  PA1 17.32 0.30  ASSIST 18.12 0.30  PA2 18.72 0.30  PA3 19.32 0.30  ACCR 21.32 0.30
    VSS 22.82 0.60  VDD 23.82 0.60
}

# kt_control's pins: top edge centres in x, left edge centres in y, bottom edge centres in x
set control_top {
    ACCR 3.40 ACCW 4.20 PA0 7.60 PA1 10.80 PA2 14.00 PA3 17.20 ASSIST 21.00
    PB0 23.00 PB1 26.20 PB2 28.60 PB3 32.60 VDD 30.35 VSS 2.00 VWL 36.20
}
set control_left {WLREP -4.97 LAT -19.44 WEN -19.03 PCHB -23.60 VDD -0.50 VSS -6.80}
set control_bottom {CLK 2.90 A0 5.00 A1 5.80 WE 17.50 CE 18.50 A2 22.00 A3 22.50}

# Metal4 tracks between the driver column and the control block, top down: name, top y and height.
# A net's riser from the drivers must not meet another net's riser into the control block, so a
# net whose driver line lies above another's control pin takes the lower track.
set tracks {
    ACCW -1.00 0.30  PA2 -1.60 0.30  ASSIST -2.20 0.30  VDD -2.80 0.60  PB1 -3.70 0.30  PB2 -4.30 0.30
    PA3 -4.90 0.30  PB0 -5.50 0.30  PA1 -6.10 0.30  VWL -6.70 1.20  PA0 -8.20 0.30  PB3 -8.80 0.30
    ACCR -9.40 0.30  VSS -10.00 0.60
}

# column lines at the slices' right end: name, layer and centre y; and each one's Metal3 jog
# down to the control block's left pin
set column_lines {PCHB m2 -2.40 WEN m2 -3.46 LAT m2 -5.13 VDD m1 -10.30 VSS m1 -14.85}
set jogs {PCHB 58.20 WEN 58.75 LAT 59.30 VDD 59.85 VSS 60.40 WLREP 57.65}

# replica wordline wire, one row long, under the array's bottom edge
set replica_y -0.65

# VSS and VDD taps onto the array's own rails
set vss_tap {57.25 57.55}
set vdd_tap {62.76 63.06}

source layout/common.tcl

# a 0.2 um via at a point; where lines of both metals end on it, each runs 0.05 um past it
proc cut {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# vias from one metal up to another, the metals between them as 0.4 um pads (M2.d, M3.d)
proc stack {x y low high} {
    set vias {via1 via2 via3}
    set metals {m1 m2 m3 m4}
    for {set level $low} {$level < $high} {incr level} {
        cut [lindex $vias [expr {$level - 1}]] $x $y
        if {$level > $low} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
        }
    }
}

# the value at a given place after a name in a list of records
proc field {records name {index 1}} {
    return [lindex $records [expr {[lsearch -exact $records $name] + $index}]]
}

# a block with its own origin at a point
proc put {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

drc off
snap internal
# the blocks keep their own implants and markers as their scripts wrote them
gds readonly true
gds read build/gds/kt_rowdrv.gds
gds read build/gds/kt_columns.gds
gds read build/gds/kt_control.gds
load koktail_periphery

# blocks
put kt_columns 0 0
put kt_rowdrv $driver_x 0
put kt_control $control_x $control_y

# driver column to control block
foreach {net top height} $tracks {
    set low [expr {$top - $height}]
    set middle [expr {$top - $height / 2}]
    set offset [field $driver_lines $net]
    set line_width [field $driver_lines $net 2]
    set upper [expr {$driver_x + $offset + $line_width / 2}]
    set lower [expr {$control_x + [dict get $control_top $net]}]
    set half [expr {$line_width / 2}]
    rect m3 [expr {$upper - $half}] $driver_bottom [expr {$upper + $half}] $low
    set pin_half [expr {$net eq "VWL" ? 1.00 : ($net in {VDD VSS} ? 0.305 : 0.15)}]
    rect m3 [expr {$lower - $pin_half}] $control_y [expr {$lower + $pin_half}] $top
    rect m4 [expr {min($upper - $half, $lower - $pin_half)}] $low [expr {max($upper + $half, $lower + $pin_half)}] $top
    # risers that nearly meet are bridged, so no notch is left between them
    if {abs($upper - $lower) < 1.0} {
        rect m3 [expr {min($upper - $half, $lower - $pin_half)}] $low [expr {max($upper + $half, $lower + $pin_half)}] $top
    }
    # via3 cuts across the narrower of line and track
    foreach x [list $upper $lower] reach [list $half $pin_half] {
        set cut [expr {min($reach, $height / 2) - 0.05}]
        rect via3 [expr {$x - $cut}] [expr {$middle - $cut}] [expr {$x + $cut}] [expr {$middle + $cut}]
    }
}

# column lines to the control block's left pins
foreach {net layer y} $column_lines {
    set x [dict get $jogs $net]
    set pin [expr {$control_y + [dict get $control_left $net]}]
    set half [expr {$net in {VDD VSS} ? 0.15 : 0.10}]
    rect $layer $array_right [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    if {$layer eq "m1"} { stack $x $y 1 3 } else { cut via2 $x $y }
    rect m3 [expr {$x - 0.10}] [expr {min($y, $pin) - 0.15}] [expr {$x + 0.10}] [expr {max($y, $pin) + 0.15}]
    cut via2 $x $pin
    rect m2 [expr {$x - 0.15}] [expr {$pin - 0.10}] [expr {$control_x + 0.20}] [expr {$pin + 0.10}]
}

# replica wordline: one row of Metal2 from the array's left edge to the control block
set x [dict get $jogs WLREP]
set pin [expr {$control_y + [dict get $control_left WLREP]}]
rect m2 0 [expr {$replica_y - 0.10}] [expr {$x + 0.15}] [expr {$replica_y + 0.10}]
cut via2 $x $replica_y
rect m3 [expr {$x - 0.10}] [expr {$pin - 0.15}] [expr {$x + 0.10}] [expr {$replica_y + 0.15}]
cut via2 $x $pin
rect m2 [expr {$x - 0.15}] [expr {$pin - 0.10}] [expr {$control_x + 0.20}] [expr {$pin + 0.10}]

# VSS up to the array's bottom rail, from the slices' upper VSS line
lassign $vss_tap left right
rect m1 $array_right -6.26 $right -5.96
rect m1 $left -6.26 $right -0.08

# VDD up to the array's tail column, from the VDD track
lassign $vdd_tap left right
set middle [expr {($left + $right) / 2}]
set track [expr {[field $tracks VDD] - 0.30}]
rect m4 [expr {$middle - 0.15}] [expr {$track - 0.30}] [expr {$driver_x + [field $driver_lines VDD]}] [expr {$track + 0.30}]
stack $middle $track 1 4
rect m1 $left [expr {$track - 0.15}] $right -0.20

# ports
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $width}]
    tag WBL$bit m3 [expr {$x + 0.56}] -0.20 [expr {$x + 0.76}] 0
    tag RL$bit m3 [expr {$x + 2.80}] -0.20 [expr {$x + 3.00}] 0
    tag DIN$bit m2 [expr {$x + 1.87}] $column_bottom [expr {$x + 2.07}] [expr {$column_bottom + 0.20}]
    tag DOUT$bit m3 [expr {$x + 3.00}] $column_bottom [expr {$x + 3.20}] [expr {$column_bottom + 0.20}]
    tag xsense${bit}_DOUTB m1 [expr {$x + 1.43}] -8.35 [expr {$x + 1.59}] -8.15
}
for {set word 0} {$word < $words} {incr word} {
    set base [expr {($word + $word % 2) * 2.26}]
    foreach {name low high} {WWL 1.12 1.33 RWL 1.76 1.97 TAIL 0.70 0.90} {
        if {$word % 2} {
            set y1 [expr {$base - $high}]
            set y2 [expr {$base - $low}]
        } else {
            set y1 [expr {$base + $low}]
            set y2 [expr {$base + $high}]
        }
        tag $name$word m2 $driver_x $y1 [expr {$driver_x + 0.20}] $y2
    }
}
set bottom [expr {$control_y - $control_height}]
foreach {net x} $control_bottom {
    set x [expr {$control_x + $x}]
    tag $net m3 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] [expr {$bottom + 0.20}]
}
foreach net {VWL VDD VSS} {
    set top [field $tracks $net]
    set height [field $tracks $net 2]
    set x [expr {$control_x + [dict get $control_top $net]}]
    tag $net m4 [expr {$x - 0.10}] [expr {$top - $height}] [expr {$x + 0.10}] $top
}

# checks and output
# the control block's MIM strap, which Magic's MIM.e check misreads (layout/kt_control.tcl)
select top cell
set errors [drc_errors koktail_periphery {MIM.e}]

file mkdir build/gds
gds write build/gds/koktail_periphery.gds
if {$errors != 0} { exit 1 }
quit -noprompt
