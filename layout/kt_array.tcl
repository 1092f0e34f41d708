# kt_array layout: 16 rows of 16 koktail cells, each row with its tail at the right end

set words 16
set bits 16
set width 3.56
set height 2.26

source layout/common.tcl

drc off
snap internal

# bit cell
# VSS runs along y = 0 and VDDA along y = height. The rails and their taps belong to
# the array, so rows mirrored about a rail share them.
load kt_bitcell

# write side: WBL, MNW, Q, MNR, VT
rect ndiff 0.11 0.48 0.92 0.88
rect ndiff 0.92 0.48 1.56 0.63
rect ndiff 1.56 0.48 1.86 0.78
rect ndc 0.18 0.55 0.34 0.71
rect ndc 0.69 0.55 0.85 0.71
rect ndc 1.63 0.55 1.79 0.71

# read side: VSS, MNL, QB, MNRD, RL
rect ndiff 2.07 0.48 2.88 0.78
rect ndiff 2.88 0.48 3.15 0.63
rect ndiff 3.15 0.48 3.45 0.78
rect ndc 2.14 0.55 2.30 0.71
rect ndc 2.65 0.55 2.81 0.71
rect ndc 3.22 0.55 3.38 0.71

# pull-ups: Q, MPR, VDDA, MPL, QB
rect nwell 0 1.29 $width $height
rect pdiff 0.62 1.6 0.92 1.9
rect pdiff 0.92 1.6 1.19 1.75
rect pdiff 1.19 1.6 2.18 1.9
rect pdiff 2.18 1.6 2.58 1.75
rect pdiff 2.58 1.6 2.88 1.9
foreach x {0.69 1.26 1.95 2.65} {
    rect pdc $x 1.67 [expr {$x + 0.16}] 1.83
}

# gates
rect poly 0.45 0.3 0.58 1.43
rect poly 0.25 1.295 0.55 1.595
rect pc 0.32 1.365 0.48 1.525
rect poly 0.99 0.3 1.49 1.51
rect poly 0.99 1.51 1.12 1.93
rect pc 1.10 1.28 1.26 1.44
rect poly 2.41 0.3 2.54 1.17
rect poly 1.96 0.87 2.54 1.17
rect poly 2.25 1.17 2.54 1.42
rect poly 2.25 1.42 2.51 1.93
rect pc 2.03 0.94 2.19 1.1
rect poly 2.95 0.3 3.08 2.015
rect poly 3.015 1.715 3.315 2.015
rect pc 3.085 1.785 3.245 1.945

# storage nodes and their cross-coupling
rect m1 0.69 0.5 0.85 1.88
rect m1 0.69 0.94 2.24 1.1
rect m1 2.65 0.5 2.81 1.88
rect m1 1.05 1.28 2.81 1.44

# rails
rect m1 2.09 0 2.35 0.71
rect m1 1.26 1.62 1.42 $height
rect m1 1.95 1.62 2.11 $height

# VT, WWL and RWL to their Metal2 lines
rect m1 1.565 0.28 1.855 0.49
rect m1 1.58 0.49 1.84 0.71
rect via1 1.61 0.285 1.81 0.485
rect m1 0.17 1.12 0.51 1.59
rect via1 0.215 1.125 0.415 1.325
rect m1 3.02 1.65 3.31 1.97
rect via1 3.065 1.765 3.265 1.965
rect m2 0 0.28 $width 0.49
rect m2 0 1.12 $width 1.33
rect m2 0 1.76 $width 1.97

# WBL and RL up to their Metal3 columns
# The columns sit 2 um apart inside the cell and 1.1 um apart across cells, which
# keeps the coupling from a write bitline into a read line small.
foreach {contact via pad column} {0.18 0.17 0.12 0.56 3.22 3.19 2.75 2.80} {
    rect m1 $contact 0.50 [expr {$contact + 0.16}] 0.75
    rect m1 [expr {$via - 0.045}] 0.70 [expr {$via + 0.245}] 0.91
    rect via1 $via 0.705 [expr {$via + 0.20}] 0.905
    rect m2 $pad 0.70 [expr {$pad + 0.69}] 0.91
    rect via2 $column 0.705 [expr {$column + 0.20}] 0.905
    rect m3 $column 0 [expr {$column + 0.20}] $height
}

# row tail
# MT (two fingers) and ML (six fingers) share one TAIL comb under the diffusions.
# ML sits in an n-well column on VDD that the array draws across every row.
load kt_tail
set contact_pitch 0.51

rect ndiff 0.20 0.48 1.52 0.98
foreach x {0.27 0.78 1.29} {
    rect ndc $x 0.65 [expr {$x + 0.16}] 0.81
}
foreach x {0.54 1.05} {
    rect poly $x 0.22 [expr {$x + 0.13}] 1.16
}

rect pdiff 2.16 0.48 5.52 0.98
for {set finger 0} {$finger < 7} {incr finger} {
    set x [expr {2.23 + $finger * $contact_pitch}]
    rect pdc $x 0.65 [expr {$x + 0.16}] 0.81
    if {$finger < 6} {
        set gate [expr {$x + 0.27}]
        rect poly $gate 0.22 [expr {$gate + 0.13}] 1.16
    }
}
rect poly 0.54 0.22 5.18 0.35
rect poly 1.69 0.22 1.99 0.60
rect pc 1.76 0.37 1.92 0.53
rect m1 1.76 0.32 1.92 0.90

# VT contacts down to the VT line, VDD contacts up to the strap on the VDDA rail line
set vt_contacts {0.27 1.29}
set vdd_contacts {}
for {set finger 0} {$finger < 7} {incr finger} {
    set x [expr {2.23 + $finger * $contact_pitch}]
    if {$finger % 2 == 0} { lappend vt_contacts $x } else { lappend vdd_contacts $x }
}
foreach x $vt_contacts {
    rect m1 [expr {$x - 0.065}] 0.28 [expr {$x + 0.225}] 0.49
    rect m1 [expr {$x - 0.025}] 0.49 [expr {$x + 0.185}] 0.86
    rect via1 [expr {$x - 0.02}] 0.285 [expr {$x + 0.18}] 0.485
}
foreach x $vdd_contacts {
    rect m1 $x 0.60 [expr {$x + 0.16}] $height
}
rect m1 0.78 0 0.94 0.86
rect m2 0 0.28 5.52 0.49
rect m1 [lindex $vdd_contacts 0] [expr {$height - 0.08}] 6.10 $height

# WWL, RWL and TAIL run on Metal2 to the right edge, where the wordline drivers abut
set edge 6.34
rect m1 1.695 0.69 1.985 0.91
rect via1 1.74 0.70 1.94 0.90
rect m2 1.695 0.70 $edge 0.90
rect m2 0 1.12 $edge 1.33
rect m2 0 1.76 $edge 1.97

# array
foreach cell {kt_bitcell kt_tail} {
    load $cell
    select top cell
    set bounds($cell) [box values]
}
load kt_array
set right [expr {$bits * $width}]
set top [expr {$words * $height}]
set x_edge [expr {$right + $edge}]

# cells and tails, odd rows mirrored so that each rail serves two rows
for {set word 0} {$word < $words} {incr word} {
    set flip [expr {$word % 2}]
    set base [expr {($word + $flip) * $height}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        place kt_bitcell [expr {$bit * $width}] $base $flip
    }
    place kt_tail $right $base $flip
}

# VSS rails with substrate ties, one on every second row boundary
# Every rail carries its tie over the whole row, so no N+ lies more than about 2.3 um
# from a substrate tie (LU.b asks for 20 um).
for {set word 0} {$word <= $words} {incr word 2} {
    set y [expr {$word * $height}]
    rect m1 -1.20 [expr {$y - 0.08}] [expr {$right + 1.50}] [expr {$y + 0.08}]
    rect psd -1.20 [expr {$y - 0.15}] [expr {$right + 1.50}] [expr {$y + 0.15}]
    rect psc -1.13 [expr {$y - 0.08}] [expr {$right + 1.43}] [expr {$y + 0.08}]
}

# VDDA rails with n-well ties, between the rows of each mirrored pair
for {set word 1} {$word < $words} {incr word 2} {
    set y [expr {$word * $height}]
    rect m1 -0.65 [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    rect via1 -0.50 [expr {$y - 0.10}] -0.30 [expr {$y + 0.10}]
    rect m1 -0.65 [expr {$y - 0.145}] -0.15 [expr {$y + 0.145}]
    rect nsd 0.24 [expr {$y - 0.15}] [expr {$right - 0.24}] [expr {$y + 0.15}]
    rect nsc 0.31 [expr {$y - 0.08}] [expr {$right - 0.31}] [expr {$y + 0.08}]
}

# supply columns: VSS on Metal1 and VDDA on Metal2 at the left edge, VDD on Metal1 at the right
rect m1 -1.50 -0.08 -1.20 [expr {$top + 0.08}]
rect m2 -0.59 [expr {$height - 0.15}] -0.21 [expr {$top - $height + 0.15}]
set vdd_x [expr {$right + 5.80}]
rect nwell [expr {$right + 1.85}] -0.50 [expr {$right + 6.34}] [expr {$top + 0.50}]
rect nsd $vdd_x -0.20 [expr {$vdd_x + 0.30}] [expr {$top + 0.20}]
rect nsc [expr {$vdd_x + 0.07}] -0.13 [expr {$vdd_x + 0.23}] [expr {$top + 0.13}]
rect m1 $vdd_x -0.20 [expr {$vdd_x + 0.30}] [expr {$top + 0.20}]

# ports
tag VSS m1 -1.50 -0.08 -1.20 0.08
tag VDDA m2 -0.59 [expr {$height - 0.10}] -0.21 [expr {$height + 0.10}]
tag VDD m1 $vdd_x -0.20 [expr {$vdd_x + 0.30}] 0
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $width}]
    tag WBL$bit m3 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] 0.20
    tag RL$bit m3 [expr {$x + 2.80}] 0 [expr {$x + 3.00}] 0.20
}
for {set word 0} {$word < $words} {incr word} {
    foreach {name low high} {WWL 1.12 1.33 RWL 1.76 1.97 TAIL 0.70 0.90} {
        set y1 [row_y $word $low]
        set y2 [row_y $word $high]
        tag $name$word m2 [expr {$x_edge - 0.40}] [expr {min($y1, $y2)}] $x_edge [expr {max($y1, $y2)}]
    }
    set y1 [row_y $word 0.28]
    set y2 [row_y $word 0.49]
    tag xr${word}_VT m2 [expr {$right + 0.10}] [expr {min($y1, $y2)}] [expr {$right + 0.50}] [expr {max($y1, $y2)}]
}

# storage nodes
cell_labels ""

# checks and output
select top cell
set errors [drc_errors kt_array]

file mkdir build/gds
gds write build/gds/kt_array.gds
if {$errors != 0} { exit 1 }
quit -noprompt
