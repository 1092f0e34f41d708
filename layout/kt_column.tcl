# kt_column layout: precharge, sense latch and write driver of one bit, under the array

set bits 16
set width 3.56

# horizontal lines, as name layer y_low y_high; every one runs over the whole cell width
set lines {
    PCHB m2 -2.50 -2.30
    VDD m1 -3.00 -2.70
    WEN m2 -3.56 -3.36
    LAT m2 -5.23 -5.03
    VSS m1 -6.26 -5.96
    VDD m1 -10.45 -10.15
    VSS m1 -15.00 -14.70
}
set bottom -15.15

# label of the sense latch's DOUTB, as the flattened periphery names it
set doutb_label {xsense%d_DOUTB}

source layout/common.tcl

# y offset of the section being drawn
set base 0

proc rect {layer x1 y1 x2 y2} {
    global base
    box [format %.3fum $x1] [format %.3fum [expr {$y1 + $base}]] [format %.3fum $x2] [format %.3fum [expr {$y2 + $base}]]
    paint $layer
}

# a 0.16 um contact or a 0.2 um via, by its lower left corner
proc cut {layer x y} {
    if {[string match via* $layer]} { set size 0.20 } else { set size 0.16 }
    rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
}

drc off
snap internal
load kt_column

# rails and lines
foreach {name layer low high} $lines {
    rect $layer 0 $low $width $high
    if {$layer ne "m1"} continue
    if {$name eq "VDD"} {
        rect nsd 0.24 $low [expr {$width - 0.24}] $high
        rect nsc 0.31 [expr {$low + 0.07}] [expr {$width - 0.31}] [expr {$high - 0.07}]
    } else {
        rect psd 0 $low $width $high
        rect psc 0.10 [expr {$low + 0.07}] [expr {$width - 0.10}] [expr {$high - 0.07}]
    }
}

# wells
# Every P diffusion stays 0.31 um inside the cell's sides (NW.c), so that the cell
# passes alone as well as in a row.
rect nwell 0 -4.66 $width -1.05
rect nwell 0 -11.95 $width -8.65

# WBL and RL columns from the array
rect m3 0.56 -12.805 0.76 0
rect m3 2.80 -4.785 3.00 0

# precharge and keeper
# The keeper is 0.15 um wide and 1 um long, so it only holds RL against leakage.
rect pdiff 0.31 -1.70 0.61 -1.40
rect pdiff 0.31 -1.70 2.90 -1.55
rect pdiff 1.75 -1.70 2.90 -1.40
foreach x {0.38 1.82 2.67} { cut pdc $x -1.63 }
rect poly 0.68 -2.07 1.68 -1.37
rect poly 2.26 -2.07 2.39 -1.22
rect poly 2.175 -2.07 2.475 -1.77
cut pc 1.06 -2.00
cut pc 2.245 -2.00
rect m1 0.38 -2.70 0.54 -1.42
rect m1 2.67 -2.70 2.83 -1.42

# RL over to its column
rect m1 1.82 -1.845 1.98 -1.42
rect m1 1.755 -2.045 2.045 -1.835
cut via1 1.80 -2.04
rect m2 1.755 -2.04 3.045 -1.84
cut via2 2.80 -2.04

# SO to the keeper gate, PCHB to the precharge gate
rect m1 1.06 -2.05 1.22 -1.60
rect m1 0.995 -1.605 1.285 -1.395
cut via1 1.04 -1.60
rect m2 0.995 -1.60 3.455 -1.40
cut via2 3.21 -1.60
rect m3 3.21 -7.565 3.41 -1.355
rect m1 2.245 -2.505 2.405 -1.79
rect m1 2.18 -2.505 2.47 -2.295
cut via1 2.225 -2.50

# sense inverter and LAT inverter
# SENSEP (1 um) against SENSEN (0.15 um) puts the trip point well above VDD/2, so SO
# rises soon after a read cell starts to pull RL down.
rect pdiff 1.81 -4.35 2.38 -4.05
rect pdiff 2.38 -4.35 3.25 -3.35
cut pdc 1.88 -4.28
foreach y {-4.28 -3.94 -3.60} {
    cut pdc 2.45 $y
    cut pdc 3.02 $y
}
rect ndiff 1.81 -5.75 2.11 -5.45
rect ndiff 1.81 -5.60 3.25 -5.45
rect ndiff 2.38 -5.75 2.68 -5.45
rect ndiff 2.95 -5.75 3.25 -5.45
foreach x {1.88 2.45 3.02} { cut ndc $x -5.68 }
rect poly 2.18 -5.78 2.31 -3.87
rect poly 2.75 -5.78 2.88 -3.17
rect m1 2.45 -4.33 2.61 -3.00
rect m1 2.45 -5.96 2.61 -5.47
rect m1 1.88 -5.73 2.04 -4.07
rect m1 3.02 -5.73 3.18 -3.39

# RL to the inverter, from its column
rect poly 2.58 -4.79 2.88 -4.49
cut pc 2.65 -4.72
rect m1 2.435 -4.77 2.81 -4.51
cut via1 2.48 -4.74
rect m2 2.435 -4.79 3.045 -4.49
cut via2 2.80 -4.74

# LAT to its inverter
rect poly 2.18 -5.28 2.48 -4.98
cut pc 2.25 -5.21
rect m1 2.225 -5.29 2.63 -4.95
cut via1 2.23 -5.23

# LATB and SO down to the latch
rect m1 1.935 -4.745 2.225 -4.535
cut via1 1.98 -4.74
rect m2 1.70 -4.79 2.225 -4.49
cut via2 1.98 -4.74
rect m3 1.98 -8.045 2.18 -4.445
rect m1 3.02 -4.135 3.455 -3.925
cut via1 3.21 -4.13
rect m2 3.165 -4.28 3.455 -3.78
cut via2 3.21 -4.13

# WEN inverter, beside the sense inverter
rect pdiff 0.33 -4.35 1.20 -4.05
rect ndiff 0.33 -5.75 0.63 -5.45
rect ndiff 0.33 -5.60 1.20 -5.45
rect ndiff 0.90 -5.75 1.20 -5.45
foreach x {0.40 0.97} {
    cut pdc $x -4.28
    cut ndc $x -5.68
}
rect poly 0.70 -5.78 0.83 -3.31
rect poly 0.53 -3.61 0.83 -3.31
cut pc 0.60 -3.54
rect m1 0.575 -3.665 0.785 -3.235
cut via1 0.58 -3.56
rect m1 0.97 -4.33 1.13 -3.00
rect m1 0.97 -5.96 1.13 -5.47

# WENB down to the write driver
rect m1 0.40 -5.73 0.56 -4.07
rect m1 0.375 -4.785 0.585 -4.495
cut via1 0.38 -4.74
rect m2 0.335 -4.79 1.215 -4.49
cut via2 0.97 -4.74
rect m3 0.97 -11.965 1.17 -4.445

# VDD rails joined on Metal3
foreach y {-2.95 -10.40} {
    cut via1 1.38 $y
    rect m2 1.20 [expr {$y - 0.10}] 1.76 [expr {$y + 0.20}]
    cut via2 1.38 $y
}
rect m3 1.38 -10.445 1.58 -2.705

# VSS rails joined on Metal3
foreach y {-6.21 -14.95} {
    cut via1 0.10 $y
    rect m2 0.055 [expr {$y - 0.15}] 0.345 [expr {$y + 0.35}]
    cut via2 0.10 $y
}
rect m3 0.10 -14.995 0.30 -5.965

# latch, drawn from the bottom of its NMOS row
# PMOS: VDD SO PASSP LATB DOUTB LAT HOLDP DOUT VDD DOUTB DOUT
# NMOS: VSS SO PASSN LAT DOUTB LATB HOLDN DOUT VSS DOUTB DOUT
# The clocked gates cross between the rows: LAT turns from the NMOS second gate to the
# PMOS third gate in poly, LATB reaches its two gates on Metal2.
set base -7.15
rect ndiff 0.31 0 1.66 0.30
rect ndiff 1.66 0 2.41 0.15
rect ndiff 2.41 0 3.25 0.40
foreach x {0.38 1.43 2.48 3.02} { cut ndc $x 0.07 }
rect m1 0.38 0.02 0.54 0.89
rect m1 2.48 0.02 2.64 0.89

rect pdiff 0.31 -2.25 1.66 -1.85
rect pdiff 1.66 -2.00 2.41 -1.85
rect pdiff 2.41 -2.65 3.25 -1.85
foreach x {0.38 1.43} { cut pdc $x -2.13 }
foreach y {-2.58 -2.24} {
    cut pdc 2.48 $y
    cut pdc 3.02 $y
}

# gates: SO, LAT (N) turning into LAT (P), LATB (P), LATB (N), DOUT, DOUTB
rect poly 0.68 -2.43 0.81 0.48
rect poly 1.16 -1.21 1.29 0.67
rect poly 1.16 -1.21 1.86 -1.08
rect poly 1.73 -2.18 1.86 -1.08
rect poly 1.16 -2.43 1.29 -1.39
rect poly 1.73 -0.90 1.86 0.33
rect poly 2.21 -2.18 2.34 0.33
rect poly 2.78 -2.83 2.91 0.58

# LAT from the line above
rect poly 0.99 0.37 1.29 0.67
cut pc 1.06 0.44
rect m1 0.95 0.36 1.245 0.67
cut via1 1.04 0.42
rect m2 1.04 0.375 1.24 [expr {-5.03 - $base}]

# SO from its column
rect poly 0.595 -0.42 0.895 -0.12
cut pc 0.665 -0.35
rect m1 0.60 -0.48 0.89 -0.165
cut via1 0.645 -0.37
rect m2 0.60 -0.37 3.455 -0.17
cut via2 3.21 -0.37

# LATB to both its gates
rect poly 1.73 -0.90 2.03 -0.60
cut pc 1.80 -0.83
rect m1 1.775 -0.96 1.985 -0.53
cut via1 1.78 -0.85
rect poly 0.99 -1.69 1.29 -1.39
cut pc 1.06 -1.62
rect m1 1.035 -1.75 1.245 -1.32
cut via1 1.04 -1.64
rect m2 0.995 -0.85 2.385 -0.65
rect m2 0.995 -1.64 1.285 -0.65
cut via2 1.98 -0.85

# DOUT to its hold gate and down to the pin
rect poly 2.21 -0.90 2.51 -0.60
cut pc 2.28 -0.83
rect m1 2.28 -0.88 3.18 -0.62
rect m1 3.02 -2.63 3.18 0.28
rect m1 2.995 -1.295 3.205 -0.62
cut via1 3.00 -1.25
rect m2 2.955 -1.40 3.245 -0.90
cut via2 3.00 -1.25
rect m3 3.00 [expr {$bottom - $base}] 3.20 -1.005

# DOUTB to the output inverter
rect m1 1.43 -2.18 1.59 0.28
rect poly 2.61 -1.76 2.91 -1.46
cut pc 2.68 -1.69
rect m1 1.43 -1.74 2.84 -1.48
tag xsense_DOUTB m1 1.43 -1.20 1.59 -1.00

# supplies of the latch
rect m1 0.38 [expr {-10.15 - $base}] 0.54 -1.92
rect m1 2.48 [expr {-10.15 - $base}] 2.64 -2.03

# write driver, drawn from the bottom of its PMOS row
# PMOS: VDD WBLB WBL WBLB VDD DIN NORP WENB WBLB
# NMOS: VSS WBLB WBL WBLB VSS DIN WBLB WENB VSS
# MOUTP is drawn as two 0.5 um fingers, so that its gates line up with those of MOUTN.
set base -11.60
rect pdiff 0.31 0 1.45 0.50
rect pdiff 1.45 0 2.89 0.80
foreach x {0.38 0.95 1.52 2.66} { cut pdc $x 0.07 }
cut pdc 2.66 0.41

rect ndiff 0.31 -2.75 1.75 -1.75
rect ndiff 1.75 -2.05 2.89 -1.75
rect ndiff 2.59 -2.40 2.89 -2.05
cut ndc 2.09 -1.98
cut ndc 2.66 -2.33
foreach y {-1.98 -2.32 -2.66} {
    foreach x {0.38 0.95 1.52} {
        if {$x != 1.52 || $y != -1.98} { cut ndc $x $y }
    }
}

# gates: WBLB and WBLB bridged, DIN, WENB
rect poly 0.68 -2.93 0.81 0.68
rect poly 1.25 -2.93 1.38 0.68
rect poly 0.68 -1.67 1.54 -1.37
rect poly 1.82 -2.61 1.95 0.98
rect poly 2.39 -2.23 2.52 0.98

# supplies of the driver
rect m1 0.38 0.02 0.54 [expr {-10.45 - $base}]
rect m1 1.52 0.02 1.68 [expr {-10.45 - $base}]
rect m1 0.38 -3.10 0.54 -1.77
rect m1 1.52 -3.10 1.68 -2.11
rect m1 2.66 -3.10 2.82 -2.12

# WENB to the NOR gate
rect poly 2.22 -0.37 2.52 -0.07
cut pc 2.29 -0.30
rect m1 2.265 -0.43 2.475 0
cut via1 2.27 -0.32
rect m2 0.925 -0.32 2.515 -0.12
cut via2 0.97 -0.32

# WBL up to its column
rect m1 0.95 -2.71 1.11 0.28
rect m1 0.925 -1.205 1.135 -0.915
cut via1 0.93 -1.16
rect m2 0.515 -1.21 1.175 -0.91
cut via2 0.56 -1.16

# WBLB from both rows to the output gates
cut pc 1.31 -1.60
rect m1 1.31 -1.65 2.82 -1.39
rect m1 2.09 -2.03 2.25 -1.39
rect m1 2.66 -1.39 2.82 0.62

# DIN down to the pin
rect poly 1.82 -2.61 2.12 -2.31
cut pc 1.89 -2.54
rect m1 1.865 -2.67 2.075 -2.24
cut via1 1.87 -2.56
rect m2 1.87 [expr {$bottom - $base}] 2.07 -2.315

# ports
set base 0
set right [expr {$width - 0.20}]
set labelled {}
foreach {name layer low high} $lines {
    if {$name in $labelled} continue
    tag $name $layer $right $low $width $high
    lappend labelled $name
}
tag WBL m3 0.56 -0.20 0.76 0
tag RL m3 2.80 -0.20 3.00 0
tag DIN m2 1.87 $bottom 2.07 [expr {$bottom + 0.20}]
tag DOUT m3 3.00 $bottom 3.20 [expr {$bottom + 0.20}]

# columns
load kt_columns
for {set bit 0} {$bit < $bits} {incr bit} {
    box [format %.3fum [expr {$bit * $width}]] [format %.3fum $bottom] [format %.3fum [expr {$bit * $width}]] [format %.3fum $bottom]
    getcell kt_column
}
set right [expr {$bits * $width}]
set labelled {}
foreach {name layer low high} $lines {
    if {$name in $labelled} continue
    tag $name $layer [expr {$right - 0.20}] $low $right $high
    lappend labelled $name
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $width}]
    tag WBL$bit m3 [expr {$x + 0.56}] -0.20 [expr {$x + 0.76}] 0
    tag RL$bit m3 [expr {$x + 2.80}] -0.20 [expr {$x + 3.00}] 0
    tag DIN$bit m2 [expr {$x + 1.87}] $bottom [expr {$x + 2.07}] [expr {$bottom + 0.20}]
    tag DOUT$bit m3 [expr {$x + 3.00}] $bottom [expr {$x + 3.20}] [expr {$bottom + 0.20}]
    tag [format $doutb_label $bit] m1 [expr {$x + 1.43}] -8.35 [expr {$x + 1.59}] -8.15
}

# checks and output
set failed 0
foreach cell {kt_column kt_columns} {
    load $cell
    if {[drc_errors $cell] != 0} { set failed 1 }
}

file mkdir build/gds
load kt_column
gds write build/gds/kt_column.gds
load kt_columns
gds write build/gds/kt_columns.gds
if {$failed} { exit 1 }
quit -noprompt
