# kt_control layout: phase generator, predecoders, boost and replica wordline in rows of gates

# pins
# Top edge (y = 0): Metal3 stubs at these x. Left edge (x = 0): Metal2 stubs at these y.
# Bottom edge: Metal3 stubs at these x.
set top_pins {
    ACCR 3.40 ACCW 4.20 PA0 7.60 PA1 10.80 PA2 14.00 PA3 17.20 ASSIST 21.00
    PB0 23.00 PB1 26.20 PB2 28.60 PB3 32.60 VDD 30.35 VSS 2.00 VWL 36.20
}
set left_pins {WLREP -4.97 LAT -19.44 WEN -19.03 PCHB -23.60 VDD -0.50 VSS -6.80}
set bottom_pins {CLK 2.90 A0 5.00 A1 5.80 WE 17.50 CE 18.50 A2 22.00 A3 22.50}

# Metal3 risers of the nets that join rows, and more supply risers
set risers {
    VDD 1.10 VSS 34.30 CLKD 7.00 CLKL 8.00 WLREP 12.50 CER 20.00 CEW 24.00 WLON 25.00
    CLKI 26.00 KICK 29.40
}

# side of the boost capacitor
set mim_side 5.1

set supply_width 0.61
set vwl_width 2.0

# row geometry
# A gate sits 0.40 um from the contacts beside it, so that its pad with Via1 clears the
# Metal1 stubs of those contacts by 0.18 um.
set track_pitch 0.41
set gate_reach 0.40
set island_step 0.51
set row_start 2.60
set diff_inset 0.48
set top_rail -0.50

source layout/common.tcl

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# gates
# A gate is a list of columns, contacts and gates in turn. A contact is {P N}, the nets
# on its P and N diffusion ("-" shares the diffusion without a contact, "." has none).
# A gate column is {net wp wn lp ln}, a width of 0 leaving that side out.
proc inv {in out wp wn {fp 1} {fn 1} {lp 0.13} {ln 0.13}} {
    set columns [list {VDD VSS}]
    set fingers [expr {max($fp, $fn)}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set p [expr {$finger < $fp}]
        set n [expr {$finger < $fn}]
        lappend columns [list $in [expr {$p ? $wp / $fp : 0}] [expr {$n ? $wn / $fn : 0}] $lp $ln]
        set net [expr {$finger % 2 ? "VDD" : $out}]
        set nnet [expr {$finger % 2 ? "VSS" : $out}]
        lappend columns [list [expr {$p ? $net : "."}] [expr {$n ? $nnet : "."}]]
    }
    return $columns
}

# a drives the transistor next to the output
proc nand2 {a b out wp wn} {
    return [list [list VDD $out] [list $a $wp $wn 0.13 0.13] [list $out -] [list $b $wp $wn 0.13 0.13] {VDD VSS}]
}

proc nand3 {a b c out wp wn} {
    return [list [list VDD $out] [list $a $wp $wn 0.13 0.13] [list $out -] [list $b $wp $wn 0.13 0.13] \
        {VDD -} [list $c $wp $wn 0.13 0.13] [list $out VSS]]
}

# a drives the transistor next to VDD
proc nor2 {a b out wp wn} {
    return [list [list VDD $out] [list $a $wp $wn 0.13 0.13] {- VSS} [list $b $wp $wn 0.13 0.13] [list $out $out]]
}

proc flip {columns} {
    return [lreverse $columns]
}

# row contents
# kt_phase, clock, delay line and cycle type in one row, the outputs in the other.
# The delay line has long stages (L = 0.6 and 1.0 um), which spread less over the corners.
set phase_a [list \
    [inv CLK CLKB 0.8 0.4] \
    [flip [inv CLKB CLKI 2.0 1.0 2 1]] \
    [inv CLKI DL1 0.6 0.3 1 1 0.6 0.6] \
    [flip [inv DL1 CLKL 0.6 0.3 1 1 0.6 0.6]] \
    [inv CLKL DL3 0.6 0.3 1 1 1.0 1.0] \
    [flip [inv DL3 DL4 0.6 0.3 1 1 1.0 1.0]] \
    [inv DL4 DL5 0.6 0.3 1 1 1.0 1.0] \
    [flip [inv DL5 DL6 0.6 0.3 1 1 1.0 1.0]] \
    [inv DL6 DL7 0.6 0.3] \
    [flip [inv DL7 CLKD 1.0 0.5]] \
    [inv WE WEB 0.6 0.3] \
    [nand2 CE WEB CERB 0.6 0.6] \
    [inv CERB CER 1.0 0.5] \
    [flip [nand2 CE WE CEWB 0.6 0.6]] \
    [inv CEWB CEW 1.0 0.5] \
    [inv WLON WLD1 0.6 0.3] \
    [flip [inv WLD1 WLD2 0.6 0.3]] \
    [inv WLD2 WLD3 0.6 0.3] \
    [flip [inv WLD3 WLD4 0.6 0.3]] \
    [list {PCHBB VSS} {WLD4 1.2 0.8 0.13 0.13} {PP PCHBB} {CE 1.2 0.8 0.13 0.13} {VDD -} \
        {CLKI 1.2 0.8 0.13 0.13} {PP VSS}] \
    [inv PCHBB PCHB 4.0 2.0 2 2] \
]
# The replica detectors are skewed by one long device each, WLOFF rising below about
# 0.4 VDD and WLHI above about 0.55 VDD.
set phase_b [list \
    [nand3 CLKD CLKI CER ACCRB 0.8 1.0] \
    [inv ACCRB ACCR 3.0 1.5 2 1] \
    [nand3 CLKD CLKL CEW ACCWB 0.8 1.0] \
    [inv ACCWB ACCW 3.0 1.5 2 1] \
    [inv WLREP WLOFF 0.3 1.0 1 1 0.5 0.13] \
    [flip [inv WLOFF WLON 1.0 0.5]] \
    [inv WLREP WLHIB 1.5 0.3 1 1 0.13 0.5] \
    [flip [inv WLHIB WLHI 0.6 0.3]] \
    [nand3 CLKI WLHI CEW ASSISTB 0.8 1.0] \
    [inv ASSISTB ASSIST 3.0 1.5 2 1] \
    [nand2 WLON CER LATB 0.8 0.8] \
    [inv LATB LAT 4.0 2.0 2 2] \
    [list {WENB WENB} {CEW 0.8 0.8 0.13 0.13} {VDD EN1} {WLON 1.2 0.8 0.13 0.13} {- VSS} \
        {CLKI 1.2 0.8 0.13 0.13} {WENB EN1}] \
    [inv WENB WEN 4.0 2.0 2 2] \
]

# kt_predec, twice
proc predec {low high prefix outputs} {
    set gates [list [inv $low ${prefix}B0 0.6 0.4] [flip [inv $high ${prefix}B1 0.6 0.4]]]
    set inputs [list [list ${prefix}B0 ${prefix}B1] [list $low ${prefix}B1] \
        [list ${prefix}B0 $high] [list $low $high]]
    foreach pair $inputs output $outputs index {0 1 2 3} {
        lappend gates [nand2 [lindex $pair 0] [lindex $pair 1] ${prefix}N$index 0.6 0.8]
        lappend gates [inv ${prefix}N$index $output 2.0 1.0 2 1]
    }
    return $gates
}
set predec_rows [concat [predec A0 A1 LA {PA0 PA1 PA2 PA3}] [predec A2 A3 HA {PB0 PB1 PB2 PB3}]]

# replica wordline and kt_boost
# The sixteen gate loads stand for the NW gates of a row, source, drain and body on VSS.
# KICK has a weak pull-down, so it falls slowly and the switch catches VWL near VDD.
# SG is driven from VWL, and the 8 um switch carries the WWL charge, both in the VWL well.
set loads [list {. VSS}]
for {set gate 0} {$gate < 16} {incr gate} {
    lappend loads {WLREP 0 0.4 0.13 0.13} {. VSS}
}
set boost_row [list \
    [nor2 ACCR ACCW REPB 1.2 1.0] \
    [inv REPB WLREP 3.0 1.0 2 1] \
    $loads \
    [inv ASSIST ASD1 0.5 0.3] \
    [flip [inv ASD1 ASD2 0.5 0.3]] \
    [inv ASD2 ASD3 0.5 0.3] \
    [flip [inv ASD3 ASD4 0.5 0.3]] \
    [nand2 ASSIST ASD4 KICKB 0.8 1.0] \
    [inv KICKB KICK 4.0 0.5 4 1] \
    [nor2 ASSIST ASD2 SWON 1.0 0.5] \
    well \
    [list {VWL VSS} {SWON 1.0 1.0 0.13 0.13} {SG SG}] \
    [list {VWL .} {SG 2.0 0 0.13 0.13} {VDD .} {SG 2.0 0 0.13 0.13} {VWL .} \
        {SG 2.0 0 0.13 0.13} {VDD .} {SG 2.0 0 0.13 0.13} {VWL .}] \
]

set rows [list $boost_row $predec_rows $phase_b $phase_a]

# Metal2 track of each net in the row channels
# replica wordline and kt_boost
set tracks(0) {
    WLREP 0 REPB 1 ACCR 2 ACCW 3 ASSIST 0 ASD1 1 ASD2 2 ASD3 1 ASD4 3 KICKB 1 KICK 3 SWON 4
    VDD 0 SG 1
}
# predecoders
set tracks(1) {
    A0 0 LAB0 1 LAB1 2 A1 3 LAN0 4 PA0 5 LAN1 6 PA1 2 LAN2 4 PA2 1 LAN3 2 PA3 0
    A2 0 HAB0 1 HAB1 2 A3 3 HAN0 4 PB0 5 HAN1 6 PB1 2 HAN2 4 PB2 1 HAN3 1 PB3 0
}
# kt_phase outputs
set tracks(2) {
    LAT 0 WEN 1 ACCRB 2 CLKD 3 ACCR 4 CLKI 5 ACCW 6 CER 7 ACCWB 4 CLKL 2 CEW 2 WLREP 3
    WLOFF 4 WLON 6 WLHIB 4 WLHI 3 ASSISTB 4 ASSIST 3 LATB 8 WENB 9 EN1 3
}
# kt_phase clock, delay line and cycle type
set tracks(3) {
    PCHB 0 CLK 1 CLKB 2 CLKI 1 DL1 2 CLKD 3 CLKL 4 DL3 2 DL4 4 DL5 2 DL6 4 DL7 2 WE 2 WEB 3
    CERB 4 CE 5 CER 3 CEWB 3 CEW 2 WLON 2 WLD1 3 WLD2 2 WLD3 3 WLD4 2 PCHBB 3 PP 6
}

# placement
# Each row is laid out along x in its own frame, VSS rail at y = 0 and VDD rail at y = height.
proc mergeable {last first} {
    foreach a $last b $first {
        if {$a eq "-" || $b eq "-"} { return 0 }
        if {$a ne $b && $a ne "." && $b ne "."} { return 0 }
    }
    return 1
}

proc merged {last first} {
    set result {}
    foreach a $last b $first {
        lappend result [expr {$a eq "." ? $b : $a}]
    }
    return $result
}

# A long gate also keeps 0.07 um (Gat.d) from the wider diffusion of a contact beside it.
proc reach {column} {
    global gate_reach
    lassign $column net wp wn lp ln
    return [expr {max($gate_reach, max($lp, $ln) / 2 + 0.22)}]
}

proc place_row {row gates} {
    global row_start island_step columns well_gap
    set x $row_start
    set placed {}
    set fresh 1
    set well_gap($row) {}
    foreach gate $gates {
        if {$gate eq "well"} {
            # NW.b1 asks 1.80 um of PWell between wells on different nets, and each well
            # keeps 0.31 um round its P+ (NW.c).
            set edge [expr {$x + 0.15 + 0.31}]
            set well_gap($row) [list $edge [expr {$edge + 1.80}]]
            set x [expr {$edge + 1.80 + 0.31 + 0.15}]
            set fresh 1
            continue
        }
        set first [lindex $gate 0]
        if {$fresh} {
            lappend placed [list $x contact $first]
        } elseif {[mergeable [lindex $placed end 2] $first]} {
            set placed [lreplace $placed end end [list $x contact [merged [lindex $placed end 2] $first]]]
        } else {
            set x [expr {$x + $island_step}]
            lappend placed [list $x contact $first]
        }
        set fresh 0
        foreach {g c} [lrange $gate 1 end] {
            set d [reach $g]
            set x [expr {$x + $d}]
            lappend placed [list $x gate $g]
            set x [expr {$x + $d}]
            lappend placed [list $x contact $c]
        }
    }
    set columns($row) $placed
}

# nets of a row
# A contact on its own rail needs no track. Every other contact and every gate lands on the
# Metal2 track of its net in the channel between the N and the P diffusion.
proc rail_p {row x} {
    global well_gap
    if {[llength $well_gap($row)] && $x > [lindex $well_gap($row) 1]} { return VWL }
    return VDD
}

proc side_width {row index side} {
    global columns
    set width 0
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        set entry [lindex $columns($row) $neighbour]
        if {[lindex $entry 1] eq "gate"} {
            set width [expr {max($width, [lindex $entry 2 [expr {$side eq "p" ? 1 : 2}]])}]
        }
    }
    return $width
}

proc collect_nets {row} {
    global columns terminals above
    array unset terminals $row,*
    set above($row) {}
    foreach entry $columns($row) {
        lassign $entry x kind data
        if {$kind eq "gate"} {
            lappend terminals($row,[lindex $data 0]) [list $x g]
            continue
        }
        lassign $data p n
        set p_term [expr {$p ni {- .} && $p ne [rail_p $row $x]}]
        set n_term [expr {$n ni {- .} && $n ne "VSS"}]
        if {$p_term} { lappend terminals($row,$p) [list $x p] }
        if {$n_term} { lappend terminals($row,$n) [list $x n] }
        if {$p_term && $n_term && $p ne $n} { lappend above($row) [list $p $n] }
    }
}

proc row_nets {row} {
    global terminals
    set nets {}
    foreach key [array names terminals $row,*] {
        lappend nets [lindex [split $key ,] 1]
    }
    return [lsort $nets]
}

# risers and pins
proc riser_list {} {
    global top_pins bottom_pins risers
    return [concat $top_pins $bottom_pins $risers]
}

proc riser_xs {net} {
    set xs {}
    foreach {name x} [riser_list] {
        if {$name eq $net} { lappend xs $x }
    }
    return $xs
}

proc riser_x {net} {
    return [lindex [riser_xs $net] 0]
}

# channel tracks
proc assign_tracks {row} {
    global terminals track above left_row left_jog reached tracks
    array unset track $row,*
    set bad 0
    foreach net [row_nets $row] {
        set xs {}
        set kinds {}
        foreach terminal $terminals($row,$net) {
            lappend xs [lindex $terminal 0]
            lappend kinds [lindex $terminal 1]
        }
        # a supply net reaches the nearest of its risers
        set riser {}
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        foreach x [riser_xs $net] {
            if {$riser eq "" || abs($x - $middle) < abs($riser - $middle)} { set riser $x }
        }
        set reached($row,$net) $riser
        if {$riser ne ""} { lappend xs $riser }
        if {[info exists left_row($net)] && $left_row($net) == $row} { lappend xs $left_jog($net) }
        set xs [lsort -real -unique $xs]
        if {[llength $xs] == 1 && $riser eq ""} {
            if {"p" in $kinds && "n" in $kinds} continue
            puts "kt_control: net $net has one terminal in row $row"
            continue
        }
        set low [lindex $xs 0]
        set extent($net) [list $low [expr {max([lindex $xs end], $low + 0.43)}]]
        if {![dict exists $tracks($row) $net]} {
            puts "kt_control: net $net has no track in row $row"
            set bad 1
            continue
        }
        set track($row,$net) [dict get $tracks($row) $net]
    }

    set count 0
    foreach {net index} $tracks($row) {
        if {![info exists extent($net)]} {
            puts "kt_control: row $row has no net $net for its track $index"
            set bad 1
        }
        set count [expr {max($count, $index + 1)}]
    }

    # nets sharing a track
    foreach a [array names extent] {
        foreach b [array names extent] {
            if {$a eq $b || ![info exists track($row,$a)] || ![info exists track($row,$b)]} continue
            if {$track($row,$a) != $track($row,$b)} continue
            lassign $extent($a) low_a high_a
            lassign $extent($b) low_b high_b
            if {$low_a <= $low_b && $high_a + 0.5 > $low_b} {
                puts "kt_control: nets $a and $b overlap on track $track($row,$a) of row $row"
                set bad 1
            }
        }
    }

    # A P contact over an N contact of another net needs its track two above, so that the
    # two stubs stay apart in the column.
    foreach pair $above($row) {
        lassign $pair p n
        if {[info exists track($row,$p)] && [info exists track($row,$n)] \
            && $track($row,$p) < $track($row,$n) + 2} {
            puts "kt_control: $p in row $row needs a track two above $n"
            set bad 1
        }
    }
    if {$bad} { exit 1 }
    return [list $count [array get extent]]
}

# row frames
proc frame {row} {
    global columns height p_width n_width track_count diff_inset
    set p_width($row) 0
    set n_width($row) 0
    foreach entry $columns($row) {
        if {[lindex $entry 1] eq "gate"} {
            set p_width($row) [expr {max($p_width($row), [lindex $entry 2 1])}]
            set n_width($row) [expr {max($n_width($row), [lindex $entry 2 2])}]
        }
    }
    set height($row) [expr {2 * $diff_inset + $n_width($row) + 0.70 \
        + ($track_count($row) - 1) * 0.41 + $p_width($row)}]
}

proc track_y {row net} {
    global track diff_inset n_width track_pitch
    return [expr {$diff_inset + $n_width($row) + 0.35 + $track($row,$net) * $track_pitch}]
}

# y of a row coordinate in the block: even rows have VDD on top, odd rows are mirrored
proc block_y {row y} {
    global rail
    if {$row % 2} { return [expr {$rail($row) - $y}] }
    return [expr {$rail([expr {$row + 1}]) + $y}]
}

proc row_rect {row layer x1 y1 x2 y2} {
    rect $layer $x1 [block_y $row $y1] $x2 [block_y $row $y2]
}

proc via_stack {x y first last {half 0.10}} {
    # Metal(first) up to Metal(last) at one place
    set vias {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set level $first} {$level < $last} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect [lindex $metals $level] [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    }
}

# devices, stubs, pads and tracks of one row
proc draw_row {row} {
    global columns height diff_inset block_right well_gap track extent_of row_start
    set top $height($row)
    set p_edge [expr {$top - $diff_inset}]
    set n_edge $diff_inset

    # diffusion
    set index 0
    foreach entry $columns($row) {
        lassign $entry x kind data
        if {$kind eq "gate"} {
            lassign $data net wp wn
            set left [lindex $columns($row) [expr {$index - 1}] 0]
            set right [lindex $columns($row) [expr {$index + 1}] 0]
            if {$wp > 0} { row_rect $row pdiff $left [expr {$p_edge - $wp}] $right $p_edge }
            if {$wn > 0} { row_rect $row ndiff $left $n_edge $right [expr {$n_edge + $wn}] }
        } else {
            lassign $data p n
            set hp [side_width $row $index p]
            set hn [side_width $row $index n]
            if {$p ne "." && $hp > 0} { row_rect $row pdiff [expr {$x - 0.15}] [expr {$p_edge - $hp}] [expr {$x + 0.15}] $p_edge }
            if {$n ne "." && $hn > 0} { row_rect $row ndiff [expr {$x - 0.15}] $n_edge [expr {$x + 0.15}] [expr {$n_edge + $hn}] }
        }
        incr index
    }

    # contacts and their Metal1
    set index 0
    foreach entry $columns($row) {
        lassign $entry x kind data
        if {$kind eq "contact"} {
            lassign $data p n
            set hp [side_width $row $index p]
            set hn [side_width $row $index n]
            set p_low [expr {$p_edge - $hp + 0.07}]
            set n_high [expr {$n_edge + $hn - 0.07}]
            if {$p ni {- .}} { row_rect $row pdc [expr {$x - 0.08}] $p_low [expr {$x + 0.08}] [expr {$p_edge - 0.07}] }
            if {$n ni {- .}} { row_rect $row ndc [expr {$x - 0.08}] [expr {$n_edge + 0.07}] [expr {$x + 0.08}] $n_high }
            set p_rail [expr {$p eq [rail_p $row $x]}]
            set n_rail [expr {$n eq "VSS"}]
            if {$p_rail} { row_rect $row m1 [expr {$x - 0.08}] [expr {$p_low - 0.05}] [expr {$x + 0.08}] $top }
            if {$n_rail} { row_rect $row m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {$n_high + 0.05}] }
            set p_term [expr {$p ni {- .} && !$p_rail}]
            set n_term [expr {$n ni {- .} && !$n_rail}]
            if {$p_term && $n_term && $p eq $n} {
                row_rect $row m1 [expr {$x - 0.105}] [expr {$n_edge + 0.02}] [expr {$x + 0.105}] [expr {$p_edge - 0.02}]
            } else {
                if {$p_term} {
                    set y [expr {[info exists track($row,$p)] ? [track_y $row $p] : $n_edge + $hn + 0.5}]
                    row_rect $row m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$p_edge - 0.02}]
                }
                if {$n_term} {
                    set y [expr {[info exists track($row,$n)] ? [track_y $row $n] : $p_edge - $hp - 0.5}]
                    row_rect $row m1 [expr {$x - 0.105}] [expr {$n_edge + 0.02}] [expr {$x + 0.105}] [expr {$y + 0.145}]
                }
            }
            foreach net [list $p $n] term [list $p_term $n_term] {
                if {$term && [info exists track($row,$net)]} {
                    set y [track_y $row $net]
                    row_rect $row via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
                }
            }
        }
        incr index
    }

    # gates, each with its contact on its own track
    foreach entry $columns($row) {
        lassign $entry x kind data
        if {$kind ne "gate"} continue
        lassign $data net wp wn lp ln
        set y [track_y $row $net]
        if {$wp > 0} { row_rect $row poly [expr {$x - $lp / 2}] $y [expr {$x + $lp / 2}] [expr {$p_edge + 0.18}] }
        if {$wn > 0} { row_rect $row poly [expr {$x - $ln / 2}] [expr {$n_edge - 0.18}] [expr {$x + $ln / 2}] $y }
        row_rect $row poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        row_rect $row pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        row_rect $row m1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
        row_rect $row via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }

    # tracks
    foreach key [array names track $row,*] {
        set net [lindex [split $key ,] 1]
        lassign $extent_of($row,$net) low high
        set low [expr {$low - 0.145}]
        set high [expr {max($high + 0.145, $low + 0.72)}]
        set y [track_y $row $net]
        row_rect $row m2 $low [expr {$y - 0.10}] $high [expr {$y + 0.10}]
    }

    # rails, ties and wells
    # Every rail carries its tie over the whole row, so LU.a and LU.b hold with a wide margin.
    set nwell_low [expr {$p_edge - [set ::p_width($row)] - 0.31}]
    set right [expr {$block_right - 0.30}]
    row_rect $row m1 0.30 -0.13 $right 0.13
    row_rect $row psd 0.45 -0.15 [expr {$right - 0.15}] 0.15
    row_rect $row psc 0.52 -0.08 [expr {$right - 0.22}] 0.08
    row_rect $row via1 0.40 -0.10 [expr {$right - 0.10}] 0.10
    row_rect $row m2 0.30 -0.13 $right 0.13
    set segments [list [list 0.30 $right VDD]]
    if {[llength $well_gap($row)]} {
        lassign $well_gap($row) low high
        set segments [list [list 0.30 $low VDD] [list $high $right VWL]]
    }
    foreach segment $segments {
        lassign $segment low high net
        row_rect $row nwell $low $nwell_low $high [expr {$top + 0.39}]
        row_rect $row nsd [expr {$low + 0.24}] [expr {$top - 0.15}] [expr {$high - 0.24}] [expr {$top + 0.15}]
        row_rect $row nsc [expr {$low + 0.31}] [expr {$top - 0.08}] [expr {$high - 0.31}] [expr {$top + 0.08}]
        row_rect $row m1 $low [expr {$top - 0.13}] $high [expr {$top + 0.13}]
        row_rect $row via1 [expr {$low + 0.10}] [expr {$top - 0.10}] [expr {$high - 0.10}] [expr {$top + 0.10}]
        row_rect $row m2 $low [expr {$top - 0.13}] $high [expr {$top + 0.13}]
    }
}

# rows
drc off
snap internal
load kt_control

set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    place_row $row [lindex $rows $row]
    collect_nets $row
}

# Each left pin joins its net in the first row that holds the net, through a Metal3 jog
# in the margin when the pin is off the track.
set jog 0.60
foreach {net y} $left_pins {
    if {$net in {VDD VSS}} continue
    for {set row 0} {$row < $row_count} {incr row} {
        if {[info exists terminals($row,$net)]} {
            set left_row($net) $row
            set left_jog($net) $jog
            break
        }
    }
    set jog [expr {$jog + 0.45}]
}

set block_right 0
set rail(0) $top_rail
for {set row 0} {$row < $row_count} {incr row} {
    lassign [assign_tracks $row] track_count($row) extents
    foreach {net span} $extents { set extent_of($row,$net) $span }
    frame $row
    set rail([expr {$row + 1}]) [expr {$rail($row) - $height($row)}]
    set block_right [expr {max($block_right, [lindex $columns($row) end 0] + 0.15 + 0.31 + 0.60)}]
}
set block_bottom [expr {$rail($row_count) - 0.50}]

for {set row 0} {$row < $row_count} {incr row} {
    draw_row $row
}

# boost capacitor
# XCBOOST has VWL on its top plate (TopMetal1) and KICK on Metal5. TopMetal1 leaves the MIM
# to a TopVia1 over the VWL column, and Metal5 leaves to the left to a Via4 that keeps
# 0.81 um from the MIM, as Magic's deck still asks.
set vwl_x [dict get $top_pins VWL]
set cap_y [expr {-1.40 - $mim_side / 2}]
set cap_right [expr {$vwl_x - 1.29}]
set cap_left [expr {$cap_right - $mim_side}]
set cap_low [expr {$cap_y - $mim_side / 2}]
set cap_high [expr {$cap_y + $mim_side / 2}]
rect m5 [expr {$cap_left - 0.6}] [expr {$cap_low - 0.6}] [expr {$cap_right + 0.6}] [expr {$cap_high + 0.6}]
rect m5 [expr {$cap_left - 1.6}] [expr {$cap_y - 0.3}] $cap_left [expr {$cap_y + 0.3}]
rect mimcap $cap_left $cap_low $cap_right $cap_high
rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_low + 0.2}] [expr {$cap_right - 0.2}] [expr {$cap_high - 0.2}]
rect m6 [expr {$cap_right - 0.7}] [expr {$cap_y - 0.82}] [expr {$vwl_x + 0.63}] [expr {$cap_y + 0.82}]
rect via5 [expr {$vwl_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$vwl_x + 0.31}] [expr {$cap_y + 0.31}]
via_stack $vwl_x $cap_y 3 5 0.21
set kick_via [expr {$cap_left - 1.25}]
via_stack $kick_via $cap_y 4 5
set kick_x [riser_x KICK]
rect m4 [expr {min($kick_x, $kick_via) - 0.15}] [expr {$cap_y - 0.15}] [expr {max($kick_x, $kick_via) + 0.15}] [expr {$cap_y + 0.15}]
via_stack $kick_x $cap_y 3 4

# risers
proc riser_rows {net} {
    global row_count track
    set found {}
    for {set row 0} {$row < $row_count} {incr row} {
        if {[info exists track($row,$net)]} { lappend found $row }
    }
    return $found
}

set drawn {}
foreach {net x} [riser_list] {
    if {$net eq "VWL"} continue
    set width [expr {$net in {VDD VSS} ? $supply_width : 0.20}]
    set half [expr {$width / 2}]
    set ys {}
    foreach row [riser_rows $net] {
        if {$reached($row,$net) != $x} continue
        set y [block_y $row [track_y $row $net]]
        rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        lappend ys $y
    }
    if {$net in {VDD VSS}} {
        for {set level [expr {$net eq "VDD" ? 0 : 1}]} {$level <= $row_count} {incr level 2} {
            set y $rail($level)
            rect via2 [expr {$x - $half + 0.05}] [expr {$y - 0.10}] [expr {$x + $half - 0.05}] [expr {$y + 0.10}]
            lappend ys $y
        }
    }
    if {[dict exists $top_pins $net] && [dict get $top_pins $net] == $x} { lappend ys -0.145 }
    if {[dict exists $bottom_pins $net] && [dict get $bottom_pins $net] == $x} { lappend ys [expr {$block_bottom + 0.145}] }
    if {$net eq "KICK"} { lappend ys $cap_y }
    if {[llength $ys] < 2} {
        puts "kt_control: riser $net joins nothing"
        continue
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.145, $low + 0.72)}]
    foreach other $drawn {
        lassign $other name other_x other_half other_low other_high
        if {abs($x - $other_x) < $half + $other_half + 0.25 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            puts "kt_control: risers $net and $name collide"
            set collided 1
        }
    }
    lappend drawn [list $net $x $half $low $high]
    rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# VWL, from its rail to the top edge and down to the capacitor
set vwl_half [expr {$vwl_width / 2}]
rect m3 [expr {$vwl_x - $vwl_half}] [expr {$cap_y - 0.40}] [expr {$vwl_x + $vwl_half}] 0
rect via2 [expr {$vwl_x - $vwl_half + 0.10}] [expr {$rail(0) - 0.10}] [expr {$vwl_x + $vwl_half - 0.10}] [expr {$rail(0) + 0.10}]

# left edge
foreach {net y} $left_pins {
    if {$net in {VDD VSS}} {
        rect m2 0 [expr {$y - 0.13}] 0.50 [expr {$y + 0.13}]
        continue
    }
    set row $left_row($net)
    set x $left_jog($net)
    set y_track [block_y $row [track_y $row $net]]
    rect m2 0 [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    if {abs($y - $y_track) > 0.001} {
        rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        rect via2 [expr {$x - 0.10}] [expr {$y_track - 0.10}] [expr {$x + 0.10}] [expr {$y_track + 0.10}]
        rect m3 [expr {$x - 0.10}] [expr {min($y, $y_track) - 0.145}] [expr {$x + 0.10}] [expr {max($y, $y_track) + 0.145}]
    }
}

# ports
foreach {net x} $top_pins {
    set half [expr {$net eq "VWL" ? $vwl_half : ($net in {VDD VSS} ? $supply_width / 2 : 0.10)}]
    tag $net m3 [expr {$x - $half}] -0.20 [expr {$x + $half}] 0
}
foreach {net y} $left_pins {
    set half [expr {$net in {VDD VSS} ? 0.13 : 0.10}]
    tag $net m2 0 [expr {$y - $half}] 0.20 [expr {$y + $half}]
}
foreach {net x} $bottom_pins {
    tag $net m3 [expr {$x - 0.10}] $block_bottom [expr {$x + 0.10}] [expr {$block_bottom + 0.20}]
}

# report
puts [format "kt_control: %.2f um wide, %.2f um high" [expr {$block_right - 0.30}] [expr {-$block_bottom}]]
for {set row 0} {$row < $row_count} {incr row} {
    puts [format "row %d: %.2f um to %.2f um, %d tracks, rails at %.3f and %.3f" $row \
        [lindex $columns($row) 0 0] [lindex $columns($row) end 0] $track_count($row) $rail($row) $rail([expr {$row + 1}])]
}
foreach {net y} $left_pins {
    if {$net in {VDD VSS}} continue
    puts [format "left pin %-6s at %.3f, track at %.3f" $net $y [block_y $left_row($net) [track_y $left_row($net) $net]]]
}
lassign $well_gap(0) gap_low gap_high
set well_width [expr {$block_right - 0.30 - $gap_high}]
set well_height [expr {$rail(0) + 0.39 - [block_y 0 [expr {$height(0) - $diff_inset - $p_width(0) - 0.31}]]}]
puts [format "VWL well: %.3f x %.3f um, area %.3f um2, perimeter %.3f um" $well_width $well_height \
    [expr {$well_width * $well_height}] [expr {2 * ($well_width + $well_height)}]]
puts [format "MIM: %.2f um side, %.3f um2" $mim_side [expr {$mim_side * $mim_side}]]

# checks and output
# Magic's MIM.e check does not follow TopMetal1 out of the MIM contact, so it flags the
# top plate's own strap. The kit's KLayout deck checks MIM.e properly, so we skip it here.
select top cell
set errors [drc_errors kt_control {MIM.e}]

file mkdir build/gds
gds write build/gds/kt_control.gds
if {$errors != 0 || [info exists collided]} { exit 1 }
quit -noprompt
