# painting, labels, placement and the DRC count, shared by the layout scripts

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# y of a cell coordinate in a given row, odd rows being mirrored
proc row_y {word y} {
    global height
    if {$word % 2} { return [expr {($word + 1) * $height - $y}] }
    return [expr {$word * $height + $y}]
}

# each cell's storage node Q, named as the flattened schematic names it (xr3.xc5.q is xr3_xc5_q, behind
# prefix), so that testbenches can still set and probe it when the layout does not match
proc cell_labels {prefix} {
    global words bits width
    for {set word 0} {$word < $words} {incr word} {
        set y1 [row_y $word 0.94]
        set y2 [row_y $word 1.10]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set x [expr {$bit * $width}]
            tag ${prefix}xr${word}_xc${bit}_Q m1 [expr {$x + 0.69}] [expr {min($y1, $y2)}] [expr {$x + 0.85}] [expr {max($y1, $y2)}]
        }
    }
}

# getcell puts the lower left corner of the (flipped) bounding box at the box
proc place {cell x y flip} {
    global bounds
    lassign $bounds($cell) left low right high
    set x [expr {$x + $left}]
    if {$flip} {
        box [format %.3fum $x] [format %.3fum [expr {$y - $high}]] [format %.3fum $x] [format %.3fum [expr {$y - $high}]]
        getcell $cell v
    } else {
        box [format %.3fum $x] [format %.3fum [expr {$y + $low}]] [format %.3fum $x] [format %.3fum [expr {$y + $low}]]
        getcell $cell
    }
}

# Magic's full DRC of the cell being edited; the rules in skip are listed but not counted
proc drc_errors {name {skip {}}} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        foreach area [lrange $boxes 0 2] { puts "     $area" }
        set counted 1
        foreach rule $skip {
            if {[string match "*($rule)*" $why]} { set counted 0 }
        }
        if {$counted} { incr errors [llength $boxes] }
    }
    puts "$name: $errors Magic DRC errors"
    return $errors
}
