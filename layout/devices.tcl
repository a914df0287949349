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

    # Reuse a cell that a block brought along, since the name is a hash of the parameters
    set name ${model}_[magic::get_gencell_hash [magic::gencell_defaults $model sky130 $parameters]]
    set path [block_mag $name]
    if {$path eq {}} {
        set name [magic::gencell_makecell sky130::$model {*}$parameters]
        set path [file join $build mag $name.mag]
        cellname filepath $name [file dirname $path]
        writeall force $name
    }
    set drawn [read_mag $path]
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
    set half [expr {$kind eq "psub" ? 0.205 : 0.625}]
    set geometry [dict create kind tap cell $name tap $kind box [list -$half -$half $half $half]]

    # Leave a block's own copy as it is: Magic has not read it yet, so writing it would empty it
    if {[block_mag $name] ne {}} {
        return $geometry
    }
    if {[cellname list exists $name] eq "0"} {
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
    return $geometry
}

# Return the saved view of a cell that a registered block uses, or nothing
proc riot::layout::block_mag {name} {
    variable blocks
    dict for {cell block} $blocks {
        set path [file join [dict get $block folder] $name.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    return {}
}

# Describe a block drawn earlier by this library
proc riot::layout::make_block {instance cell} {
    variable blocks
    if {![dict exists $blocks $cell]} {
        error "$instance: no layout registered for $cell (see use_block)"
    }
    set block [dict get $blocks $cell]
    return [dict create kind block cell $cell box [dict get $block box] \
        ports [dict get $block ports] keepouts [dict get $block keepouts]]
}

# Read a block's outline, port labels and capacitor keepouts from its .pins file
proc riot::layout::read_pins {path} {
    if {![file readable $path]} {
        error "cannot read the block outline $path: draw the block first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set where "block outline $path"
    if {[catch {dict size $text}]} {
        error "$where: not a list of keys and values"
    }
    foreach key {box ports keepouts} {
        if {![dict exists $text $key]} {
            error "$where: no $key"
        }
    }
    set box [dict get $text box]
    if {[llength $box] != 4 || ![numbers $box]} {
        error "$where: box is not four numbers"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$where: box is empty"
    }
    set names {}
    foreach port [dict get $text ports] {
        if {[llength $port] != 3 || ![numbers [lrange $port 1 2]]} {
            error "$where: port \"$port\" is not a name and a point"
        }
        lassign $port name x y
        if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} {
            error "$where: port $name lies outside the box"
        }
        if {$name in $names} {
            error "$where: port $name is listed twice"
        }
        lappend names $name
    }
    if {$names eq {}} {
        error "$where: no ports"
    }
    set keepouts [dict get $text keepouts]
    foreach keepout $keepouts {
        if {[llength $keepout] != 4 || ![numbers $keepout]} {
            error "$where: keepout \"$keepout\" is not four numbers"
        }
    }
    return [dict create box $box ports [dict get $text ports] keepouts $keepouts]
}

# Tell whether every item of a list is a number
proc riot::layout::numbers {items} {
    foreach item $items {
        if {![string is double -strict $item]} {
            return 0
        }
    }
    return 1
}

# Register a block laid out earlier, so rows can hold its instances
proc riot::layout::use_block {cell build_folder} {
    variable blocks
    set folder [file normalize $build_folder]
    set block [read_pins [file join $folder $cell.pins]]
    dict set block folder [file join $folder mag]
    if {![file exists [file join $folder mag $cell.mag]]} {
        error "block $cell: [file join $folder mag $cell.mag] is missing"
    }
    addpath [file join $folder mag]
    dict set blocks $cell $block
    say "block $cell: [llength [dict get $block ports]] ports, [llength [dict get $block keepouts]] capacitor keepouts"
}
