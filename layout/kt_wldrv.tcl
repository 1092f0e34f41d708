# kt_wldrv and kt_rowdrv layout: one row's wordline drivers, and sixteen of them beside the array's tails

# vertical lines of kt_rowdrv on Metal3: name, left x and width (um, from the array's right edge)
set lines {
    VWL 4.30 1.20
    ACCW 11.30 0.30
    PB0 13.70 0.30
    PB1 14.30 0.30
    PB2 15.12 0.30
    PB3 15.72 0.30
    PA0 16.72 0.30
    PA1 17.32 0.30
    ASSIST 18.12 0.30
    PA2 18.72 0.30
    PA3 19.32 0.30
    ACCR 21.32 0.30
    VSS 22.82 0.60
    VDD 23.82 0.60
}

set words 16
set height 2.26
set bottom -0.60

source layout/common.tcl

# one contact row across a strip: 0.16 um cuts at a 0.34 um pitch, centred
proc cuts {type x1 x2 y} {
    set count [expr {int(($x2 - $x1 + 0.04) / 0.34 + 1e-6)}]
    set start [expr {($x1 + $x2) / 2.0 - ($count * 0.34 - 0.18) / 2.0}]
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$start + $n * 0.34}]
        rect $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    return [list [expr {$start - 0.05}] [expr {$start + $count * 0.34 - 0.13}]]
}

# poly contact with its Metal1, on a 0.30 um poly pad
proc gate_contact {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via1_at {x y} { rect via1 $x $y [expr {$x + 0.20}] [expr {$y + 0.20}] }
proc via2_at {x y} { rect via2 $x $y [expr {$x + 0.20}] [expr {$y + 0.20}] }

drc off
snap internal

# row geometry
# Gates run across the row on three lines (G1 PB, G2 PA, G3 the access enable) and every
# strip has its contacts on four rows between them, so the inputs reach every NAND as
# straight poly lines. Metal2 tracks: A 0.28, T 0.70 (TAIL), W 1.12 (WWL), R 1.76 (RWL).
set g1 0.58
set g2 1.09
set g3 1.60
set c0 0.31
set c1 0.82
set c2 1.33
set c3 1.84
set width 24.42

load kt_wldrv

# rails and wells
rect m1 0 -0.08 $width 0.08
rect m1 0 [expr {$height - 0.08}] $width [expr {$height + 0.08}]
foreach {x1 x2} {0 2.07  13.28 16.24  19.64 21.21} {
    rect nwell $x1 -0.50 $x2 [expr {$height + 0.50}]
}
# VWL well, 1.8 um (NW.b1) from every VDD well
rect nwell 4.16 -0.50 7.43 [expr {$height + 0.50}]

# substrate ties on the VSS rail, n-well ties on the VDD rail
# Each tie is taller than the rail to reach the least diffusion area (Act.d).
foreach {x1 x2 y} {3.51 3.92 0.18  10.76 11.52 0.18  17.58 18.10 0.25} {
    rect psd $x1 -$y $x2 $y
    rect psc [expr {($x1 + $x2) / 2 - 0.08}] -0.08 [expr {($x1 + $x2) / 2 + 0.08}] 0.08
}
foreach x {0.24 14.40 20.66} {
    rect nsd $x [expr {$height - 0.20}] [expr {$x + 0.305}] [expr {$height + 0.20}]
    rect nsc [expr {$x + 0.07}] [expr {$height - 0.08}] [expr {$x + 0.23}] [expr {$height + 0.08}]
}

# RWL inverter
# MRDP is two 1 um fingers with VDD at both ends; MRDN takes the first gate line.
rect pdiff 0.76 0.75 1.76 2.07
rect poly 0.57 $g2 1.95 [expr {$g2 + 0.13}]
rect poly 0.57 $g3 1.95 [expr {$g3 + 0.13}]
foreach y [list $c1 $c2 $c3] { cuts pdc 0.76 1.76 $y }
rect m1 0.36 $c1 0.52 [expr {$height + 0.08}]
rect m1 0.36 $c1 1.73 [expr {$c1 + 0.16}]
rect m1 0.79 $c3 1.73 $height
rect m1 0.79 $c2 2.16 [expr {$c2 + 0.16}]

rect ndiff 2.50 0.24 3.30 1.05
rect poly 1.82 $g1 3.73 [expr {$g1 + 0.13}]
rect poly 1.83 $g1 1.96 [expr {$g3 + 0.13}]
cuts ndc 2.50 3.30 $c0
cuts ndc 2.50 3.30 $c1
rect m1 2.60 0 3.20 [expr {$c0 + 0.16}]
rect m1 2.00 $c1 3.20 [expr {$c1 + 0.16}]

# RWL up to its track, RWLB in from the NAND
rect m1 2.00 $c1 2.16 1.975
rect m1 1.92 1.755 2.22 1.975
via1_at 1.97 1.765
rect m2 0 1.76 2.22 1.97
gate_contact 3.50 0.565
rect m1 3.50 0.515 3.66 1.975
rect m1 3.43 1.755 3.73 1.975
via1_at 3.48 1.765

# WWL output stage in the VWL well
# MWDP is two 1.5 um fingers with VWL at both ends and WWL in the middle.
rect pdiff 4.47 0.24 5.97 1.56
rect poly 4.29 $g1 6.17 [expr {$g1 + 0.13}]
rect poly 4.29 $g2 6.17 [expr {$g2 + 0.13}]
rect poly 6.04 $g1 6.17 2.07
gate_contact 6.02 1.84
foreach y [list $c0 $c1 $c2] { cuts pdc 4.47 5.97 $y }
rect m1 4.16 $c0 5.86 [expr {$c0 + 0.16}]
rect m1 4.16 $c2 5.86 [expr {$c2 + 0.16}]
rect m1 4.58 $c1 6.35 [expr {$c1 + 0.16}]
rect m1 4.16 $c0 4.32 2.00
rect nsd 4.40 1.77 4.82 2.07
rect nsc 4.47 1.84 4.63 2.00
rect m1 4.16 1.84 4.68 2.00
rect m1 4.12 0.275 4.42 0.495
via1_at 4.17 0.285

# WWL comb, keeper gate and the WWL track
rect m1 6.12 0.565 6.42 1.335
via1_at 6.17 1.125
gate_contact 6.42 0.565
rect m1 6.19 0.565 6.63 0.725

# MWKEEP, a weak 0.3 um keeper that holds WG at VWL while WWL is high
rect pdiff 6.82 0.24 7.12 1.05
rect poly 6.35 $g1 7.30 [expr {$g1 + 0.13}]
cuts pdc 6.82 7.12 $c0
cuts pdc 6.82 7.12 $c1
rect m1 6.82 0.26 7.24 0.495
via1_at 6.87 0.285
rect m2 4.12 0.28 7.12 0.49

# WG from the keeper to MWDP's gates and to MWPASS
rect m1 6.84 $c1 8.17 [expr {$c1 + 0.16}]
rect m1 7.14 $c1 7.30 2.00
rect m1 5.97 1.84 7.30 2.00

# MWPASS, gate on VDD
rect ndiff 7.74 0.24 8.34 1.05
rect poly 7.56 $g1 8.65 [expr {$g1 + 0.13}]
rect poly 8.52 $g1 8.65 2.07
gate_contact 8.505 1.84
rect m1 8.505 1.79 8.665 $height
cuts ndc 7.74 8.34 $c0
cuts ndc 7.74 8.34 $c1
rect m1 7.89 0.26 8.31 0.495
via1_at 7.94 0.285

# MWDN
rect ndiff 9.01 0.24 10.51 1.05
rect poly 8.83 $g1 11.41 [expr {$g1 + 0.13}]
cuts ndc 9.01 10.51 $c0
cuts ndc 9.01 10.51 $c1
rect m1 9.12 0 10.40 [expr {$c0 + 0.16}]
rect m1 9.12 $c1 10.90 [expr {$c1 + 0.16}]
rect m1 10.60 $c1 10.90 1.335
via1_at 10.65 1.125
rect m2 0 1.12 10.90 1.33

# WWLB to MWDN and MWPASS on track A
gate_contact 11.18 0.565
rect m1 11.11 0.275 11.41 0.775
via1_at 11.16 0.285
rect m2 7.89 0.28 13.32 0.49

# ACCW in
gate_contact 11.18 1.585
rect m1 11.11 1.115 11.41 1.795
via1_at 11.16 1.125
rect m2 11.11 1.12 11.80 1.33
rect poly 11.41 $g3 14.37 [expr {$g3 + 0.13}]

# NAND strips
# N strips: VSS, PB, PA, enable, output. P strips: output, PB, VDD, PA, output, enable, VDD.
proc nand_n {x1 x2 out_to} {
    global c0 c3 height
    rect ndiff $x1 0.24 $x2 2.07
    set bar [cuts ndc $x1 $x2 $c0]
    cuts ndc $x1 $x2 $c3
    rect m1 [lindex $bar 0] 0 [lindex $bar 1] [expr {$c0 + 0.16}]
    rect m1 [expr {min([lindex $bar 0], $out_to)}] $c3 [expr {max([lindex $bar 1], $out_to)}] [expr {$c3 + 0.16}]
}

proc nand_p {x1 x2 out_to vdd_to} {
    global c0 c1 c2 c3 height
    rect pdiff $x1 0.24 $x2 2.07
    foreach y [list $c0 $c1 $c2 $c3] { set bar [cuts pdc $x1 $x2 $y] }
    set low [lindex $bar 0]
    set high [lindex $bar 1]
    foreach y [list $c0 $c2] {
        rect m1 [expr {min($low, $out_to)}] $y [expr {max($high, $out_to)}] [expr {$y + 0.16}]
    }
    rect m1 [expr {min($low, $vdd_to)}] $c1 [expr {max($high, $vdd_to)}] [expr {$c1 + 0.16}]
    rect m1 $low $c3 $high $height
}

rect poly 11.59 $g1 22.33 [expr {$g1 + 0.13}]
rect poly 11.59 $g2 21.85 [expr {$g2 + 0.13}]

# WWL NAND, output WWLB
nand_n 11.77 12.97 13.25
nand_p 13.59 14.19 13.09 14.63
rect m1 13.09 $c0 13.25 2.00
rect m1 13.02 0.275 13.32 0.495
via1_at 13.07 0.285

# VDD comb between the WWL and TAIL NANDs
rect m1 14.47 $c1 14.63 [expr {$height + 0.08}]

# TAIL NAND
rect poly 14.73 $g3 17.77 [expr {$g3 + 0.13}]
nand_p 15.13 15.93 16.28 14.47
nand_n 16.55 17.35 16.12
rect m1 16.12 $c0 16.28 2.00
rect m1 16.05 0.69 16.35 0.91
via1_at 16.10 0.70
rect m2 0 0.70 16.35 0.90

# ASSIST in
gate_contact 17.54 1.585
rect m1 17.47 1.115 17.77 1.795
via1_at 17.52 1.125
rect m2 17.47 1.12 18.52 1.33

# RWL NAND, output RWLB
rect poly 18.15 $g3 21.37 [expr {$g3 + 0.13}]
nand_n 18.33 19.33 19.65
nand_p 19.95 20.45 19.49 20.89
rect m1 19.49 $c0 19.65 2.00
rect m1 19.42 1.755 19.72 1.975
via1_at 19.47 1.765
rect m2 3.43 1.76 19.72 1.97
rect m1 20.73 $c1 20.89 [expr {$height + 0.08}]

# ACCR, PA and PB in
gate_contact 21.14 1.585
rect m1 21.07 1.115 21.37 1.795
via1_at 21.12 1.125
rect m2 21.07 1.12 21.76 1.33
gate_contact 21.62 1.075
rect m1 21.55 0.69 21.85 1.285
via1_at 21.60 0.70
rect m2 16.62 0.70 21.85 0.90
gate_contact 22.10 0.565
rect m1 22.03 0.275 22.33 0.775
via1_at 22.08 0.285
rect m2 13.53 0.28 22.33 0.49

# ports
tag VSS m1 0 -0.08 0.40 0.08
tag VDD m1 0 [expr {$height - 0.08}] 0.40 [expr {$height + 0.08}]
tag WWL m2 0 1.12 0.40 1.33
tag RWL m2 0 1.76 0.40 1.97
tag TAIL m2 0 0.70 0.40 0.90
tag VWL m2 4.30 0.28 4.70 0.49
tag ACCW m2 11.40 1.12 11.80 1.33
tag ASSIST m2 18.12 1.12 18.52 1.33
tag ACCR m2 21.32 1.12 21.72 1.33
tag PA m2 16.62 0.70 17.02 0.90
tag PB m2 13.53 0.28 13.93 0.49

# row column
load kt_wldrv
select top cell
set bounds(kt_wldrv) [box values]
load kt_rowdrv
set top [expr {$words * $height}]

for {set word 0} {$word < $words} {incr word} {
    set flip [expr {$word % 2}]
    place kt_wldrv 0 [expr {($word + $flip) * $height}] $flip
}

# vertical lines from the bottom edge to the top of the last row
foreach {name x line_width} $lines {
    set left($name) $x
    set right($name) [expr {$x + $line_width}]
    rect m3 $x $bottom [expr {$x + $line_width}] [expr {$top + 0.40}]
    tag $name m3 $x $bottom [expr {$x + $line_width}] [expr {$bottom + 0.40}]
}

# per row: the predecoded line for this row, the shared enables and VWL
for {set word 0} {$word < $words} {incr word} {
    set pa PA[expr {$word % 4}]
    set pb PB[expr {$word / 4}]
    foreach {name low} [list $pa 0.70 $pb 0.285 ACCW 1.125 ASSIST 1.125 ACCR 1.125] {
        set y [expr {min([row_y $word $low], [row_y $word [expr {$low + 0.20}]])}]
        via2_at [expr {$left($name) + 0.05}] $y
    }
    set y [expr {min([row_y $word 0.285], [row_y $word 0.485])}]
    foreach x {4.40 4.82 5.24} { via2_at $x $y }
}

# supply straps, tied to every rail
for {set word 0} {$word <= $words} {incr word} {
    set y [expr {$word * $height}]
    set name [expr {$word % 2 ? "VDD" : "VSS"}]
    set x1 $left($name)
    set x2 $right($name)
    rect m1 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
    rect m2 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    via1_at [expr {($x1 + $x2) / 2 - 0.10}] [expr {$y - 0.10}]
    via2_at [expr {($x1 + $x2) / 2 - 0.10}] [expr {$y - 0.10}]
}

# ports at the left edge
for {set word 0} {$word < $words} {incr word} {
    foreach {name low high} {WWL 1.12 1.33 RWL 1.76 1.97 TAIL 0.70 0.90} {
        set y1 [row_y $word $low]
        set y2 [row_y $word $high]
        tag $name$word m2 0 [expr {min($y1, $y2)}] 0.40 [expr {max($y1, $y2)}]
    }
}

# checks and output
set failed 0
foreach cell {kt_wldrv kt_rowdrv} {
    load $cell
    if {[drc_errors $cell] != 0} { set failed 1 }
}

file mkdir build/gds
load kt_rowdrv
gds write build/gds/kt_rowdrv.gds
load kt_wldrv
gds write build/gds/kt_wldrv.gds
if {$failed} { exit 1 }
quit -noprompt
