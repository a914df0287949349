# Layout drawing primitives

# Round a length to the manufacturing grid
proc riot::layout::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one rectangle given in um
proc riot::layout::rectangle {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a rectangle of the given size centred on a point
proc riot::layout::pad {layer x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rectangle $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Draw a horizontal or vertical wire along its centre line
proc riot::layout::wire {layer x1 y1 x2 y2 {width {}}} {
    variable min_width
    if {$width eq {}} {
        set width [dict get $min_width $layer]
    }
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-9} {
        rectangle $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-9} {
        rectangle $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer from ($x1,$y1) to ($x2,$y2) is neither horizontal nor vertical"
    }
}

# Draw one via with its two metal pads
proc riot::layout::via {kind x y} {
    variable via_size
    variable via_pads
    dict for {layer size} [dict get $via_pads $kind] {
        pad $layer $x $y {*}$size
    }
    set cut [dict get $via_size $kind]
    pad $kind $x $y $cut $cut
}

# Draw a stack of vias between two layers
proc riot::layout::stack {from to x y} {
    set order {locali metal1 metal2 metal3 metal4}
    set kinds {mcon via1 via2 via3}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low < 0 || $high < 0} {
        error "stack from $from to $to: unknown layer"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    for {set index $low} {$index < $high} {incr index} {
        via [lindex $kinds $index] $x $y
    }
}

# Label a port on metal with its index in the subcircuit
proc riot::layout::port_label {name index layer x1 y1 x2 y2} {
    variable classes
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
    if {[string match -nocase vdd* $name] || [string match -nocase vcc* $name]} {
        port use power
    } elseif {[string match -nocase vss* $name] || [string match -nocase gnd* $name]} {
        port use ground
    } else {
        port use signal
    }
    port class [expr {[dict exists $classes $name] ? [dict get $classes $name] : "inout"}]
}

# Set the direction of signal ports that are not inout, for the LEF
proc riot::layout::port_classes {pairs} {
    variable classes
    variable circuit
    dict for {name class} $pairs {
        if {$class ni {input output inout}} {
            error "port $name: class '$class' is not input, output or inout"
        }
        if {$name ni [dict get $circuit ports]} {
            error "port $name: the cell has no such port"
        }
    }
    set classes $pairs
}

# Merge touching rectangles into connected shapes, returning their boxes
proc riot::layout::shapes {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 + 1e-6 && $bx1 <= $ax2 + 1e-6 && $ay1 <= $by2 + 1e-6 && $by1 <= $ay2 + 1e-6} {
                set a $i
                while {[lindex $parent $a] != $a} {set a [lindex $parent $a]}
                set b $j
                while {[lindex $parent $b] != $b} {set b [lindex $parent $b]}
                lset parent $a $b
            }
        }
    }
    set boxes {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {set root [lindex $parent $root]}
        set item [lindex $rects $i]
        if {[dict exists $boxes $root]} {
            set item [union [dict get $boxes $root] $item]
        }
        dict set boxes $root $item
    }
    return [dict values $boxes]
}

# Return the smallest box holding two boxes
proc riot::layout::union {first second} {
    if {$first eq {}} {return $second}
    if {$second eq {}} {return $first}
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Move a box by an offset
proc riot::layout::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Grow a box on every side
proc riot::layout::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Return the rectangles of several layers together
proc riot::layout::layer_rects {rects layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend result {*}[dict get $rects $layer]
        }
    }
    return $result
}

# Return the bounding box of every drawn layer
proc riot::layout::extent {rects} {
    set box {}
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach item $list {
            set box [union $box $item]
        }
    }
    return $box
}
