# Layout device generation

# Read the rectangles of a saved cell, in um
proc riot::layout::read_mag {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set unit 0.01
    set layer {}
    set rects {}
    set result {fixed {}}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set result fixed [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    dict set result rects $rects
    return $result
}

# Generate a kit device once and read back what was drawn
proc riot::layout::generate {model parameters} {
    variable build
    variable generated
    set key [list $model $parameters]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set name [magic::gencell_makecell sky130::$model {*}$parameters]
    set folder [file join $build mag]
    cellname filepath $name $folder
    writeall force $name
    set drawn [read_mag [file join $folder $name.mag]]
    dict set drawn cell $name
    dict set generated $key $drawn
    return $drawn
}

# Check a transistor's size against the model bins
proc riot::layout::check_mos {instance model width length fingers} {
    variable bins
    if {![dict exists $bins $model]} {
        error "$instance: model $model is not supported"
    }
    lassign [dict get $bins $model] lmin lmax wmin
    if {$length < $lmin - 1e-6 || $length > $lmax + 1e-6} {
        error "$instance: L $length is outside $lmin to $lmax for $model"
    }
    set finger [expr {double($width) / $fingers}]
    if {$finger < $wmin - 1e-6} {
        error "$instance: finger width $finger is below $wmin for $model"
    }
    if {abs([on_grid $finger] - $finger) > 1e-6} {
        error "$instance: finger width $finger is off the 5 nm grid"
    }
}

# Generate a transistor and find its terminals in its own coordinates
#
# The generator draws drain and source strips in metal1 (drain leftmost,
# then alternating), gate contacts above and below each finger, and a guard
# ring in li1 whose centre line is the FIXED_BBOX.
proc riot::layout::make_mos {instance model width length fingers side} {
    check_mos $instance $model $width $length $fingers
    set finger [on_grid [expr {double($width) / $fingers}]]
    set parameters [list w $finger l $length nf $fingers m 1 guard 1 full_metal 1 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100]
    set drawn [generate $model $parameters]
    set rects [dict get $drawn rects]

    # Sort the metal1 shapes into strips and gate contacts
    set strips {}
    set top_pads {}
    set bottom_pads {}
    foreach shape [shapes [layer_rects $rects {metal1 viali}]] {
        lassign $shape x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend strips $shape
        } elseif {$y1 >= 0} {
            lappend top_pads $shape
        } else {
            lappend bottom_pads $shape
        }
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != $fingers + 1} {
        error "$instance: found [llength $strips] diffusion strips for $fingers fingers"
    }
    set drains {}
    set sources {}
    set index 0
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        set point [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$index % 2 == 0} {
            lappend drains $point
        } else {
            lappend sources $point
        }
        incr index
    }

    # Count the pads drawn later in the outline
    set ring [dict get $drawn fixed]
    set box [union [extent $rects] [grow $ring 0.2]]
    return [dict create kind mos cell [dict get $drawn cell] model $model \
        top_pads $top_pads bottom_pads $bottom_pads ring $ring \
        drains $drains sources $sources box $box side $side]
}

# Draw the wiring that makes a placed transistor's terminals reachable
#
# Gates are joined by a metal1 loop over the left ring side, so alternating
# contacts on short fingers stay connected. Every terminal ends in a via1
# pad; the gate and body pads sit on the ring side that faces the channel.
proc riot::layout::wire_mos {geometry x y} {
    set side [dict get $geometry side]
    lassign [dict get $geometry ring] ring_left ring_bottom ring_right ring_top

    # Join the gate contacts with a loop over the left ring side
    set loop_x [expr {$x + $ring_left}]
    set reach {}
    foreach group {top_pads bottom_pads} {
        set pads [dict get $geometry $group]
        if {$pads eq {}} {
            continue
        }
        set right -1e9
        set low 1e9
        set high -1e9
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            set right [expr {max($right, $x2)}]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        rectangle metal1 [expr {$loop_x - 0.13}] [expr {$y + $low}] [expr {$x + $right}] [expr {$y + $high}]
        dict set reach $group [expr {$y + ($low + $high) / 2.0}]
    }
    if {[dict size $reach] == 2} {
        rectangle metal1 [expr {$loop_x - 0.13}] [dict get $reach bottom_pads] \
            [expr {$loop_x + 0.13}] [dict get $reach top_pads]
    }
    set near [expr {$side eq "down" ? "bottom_pads" : "top_pads"}]
    set far [expr {$side eq "down" ? "top_pads" : "bottom_pads"}]
    set gate_y [dict get $reach [expr {[dict exists $reach $near] ? $near : $far}]]
    via via1 $loop_x $gate_y
    set terminals [dict create gate [list [list $loop_x $gate_y]]]

    # Reach the drain and source strips at their centres
    foreach terminal {drain source} list {drains sources} {
        dict set terminals $terminal {}
        foreach point [dict get $geometry $list] {
            lassign $point offset_x offset_y
            via via1 [expr {$x + $offset_x}] [expr {$y + $offset_y}]
            dict lappend terminals $terminal [list [expr {$x + $offset_x}] [expr {$y + $offset_y}]]
        }
    }

    # Reach the guard ring at its corner on the channel side
    set body_x [expr {$x + $ring_right}]
    set body_y [expr {$y + ($side eq "down" ? $ring_bottom : $ring_top)}]
    stack locali metal2 $body_x $body_y
    dict set terminals body [list [list $body_x $body_y]]
    return $terminals
}

# Generate a tap as a small cell of its own
proc riot::layout::make_tap {instance kind} {
    variable build
    set name riot_tap_$kind
    if {$kind ni {psub nwell}} {
        error "$instance: tap kind $kind is neither psub nor nwell"
    }
    if {![cellname list exists $name]} {
        cellname create $name
        pushstack $name
        if {$kind eq "psub"} {
            pad psubdiff 0 0 0.41 0.41
            pad psubdiffcont 0 0 0.17 0.17
        } else {
            pad nwell 0 0 1.25 1.25
            pad nsubdiff 0 0 0.41 0.41
            pad nsubdiffcont 0 0 0.17 0.17
        }
        pad locali 0 0 0.41 0.41
        popstack
    }
    cellname filepath $name [file join $build mag]
    writeall force $name
    set half [expr {$kind eq "psub" ? 0.205 : 0.625}]
    return [dict create kind tap cell $name tap $kind box [list -$half -$half $half $half]]
}

# Describe a block drawn earlier by this library
proc riot::layout::make_block {instance cell} {
    variable blocks
    if {![dict exists $blocks $cell]} {
        error "$instance: no layout registered for $cell (see use_block)"
    }
    set block [dict get $blocks $cell]
    return [dict create kind block cell $cell box [dict get $block box] ports [dict get $block ports]]
}

# Register a block laid out earlier, so rows can hold its instances
proc riot::layout::use_block {cell build_folder} {
    variable blocks
    set path [file join [file normalize $build_folder] $cell.pins]
    set handle [open $path]
    set block [read $handle]
    close $handle
    addpath [file join [file normalize $build_folder] mag]
    dict set blocks $cell $block
    say "block $cell: [llength [dict get $block ports]] ports"
}
