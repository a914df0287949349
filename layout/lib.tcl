# Riot layout library

namespace eval riot::layout {
    # Manufacturing grid and Magic's internal unit under the kit's magicrc, um
    variable grid 0.005
    variable internal_unit 0.005

    # Drawn via sizes and their metal pads (x by y, um)
    variable via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    variable via_pads {
        mcon {locali {0.25 0.25} metal1 {0.23 0.29}}
        via1 {metal1 {0.26 0.32} metal2 {0.26 0.32}}
        via2 {metal2 {0.28 0.37} metal3 {0.37 0.37}}
        via3 {metal3 {0.38 0.38} metal4 {0.38 0.38}}
    }
    variable min_width {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}

    # Channel rules
    variable stub_width {metal2 0.2 metal4 0.4}
    variable stub_pitch {metal2 0.42 metal4 0.8}
    variable track_width 0.4
    variable track_pitch 0.7
    variable track_gap 0.8
    variable spine_width 0.4
    variable spine_pitch 0.8
    variable channel_margin 0.6

    # Model bins in um (lmin lmax wmin)
    variable bins {
        sky130_fd_pr__nfet_01v8 {0.15 100 0.42}
        sky130_fd_pr__pfet_01v8 {0.15 100 0.42}
        sky130_fd_pr__nfet_01v8_lvt {0.15 20.2 0.42}
        sky130_fd_pr__pfet_01v8_lvt {0.35 20.2 0.42}
        sky130_fd_pr__nfet_03v3_nvt {0.5 0.908 0.42}
    }

    # Session state: generated cells and registered blocks
    variable generated {}
    variable blocks {}

    # Cell state
    variable top ""
    variable build ""
    variable circuit {}
    variable devices {}
    variable rows {}
    variable row_order {}
    variable pins {}
    variable caps {}
    variable tracks {}
    variable labels {}
}

# Report progress
proc riot::layout::say {text} {
    puts stdout "riot-layout: $text"
    flush stdout
}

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
    port class inout
}

# Read a subcircuit from a SPICE file
proc riot::layout::read_spice {path subcircuit} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Collect the instances of the wanted subcircuit
    set inside 0
    set ports {}
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subcircuit]
            if {$inside} {
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} {
            continue
        }
        set nodes {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "[lindex $words 0]: m= is not supported, draw the copies as instances"
        }
        dict set instances [lindex $words 0] [dict create \
            nets [lrange $nodes 0 end-1] model [lindex $nodes end] values $values]
    }
    if {$ports eq {}} {
        error "subcircuit $subcircuit not found in $path"
    }
    return [dict create name $subcircuit ports $ports instances $instances]
}

# Convert a SPICE length to um
proc riot::layout::microns {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)} $text -> number suffix] == 0} {
        error "cannot read the length $text"
    }
    if {$suffix ne {}} {
        set number [expr {$number * [dict get $scale [string tolower $suffix]] * 1e6}]
    } elseif {$number < 1e-3} {
        set number [expr {$number * 1e6}]
    }
    return $number
}

# Start a new top cell
proc riot::layout::begin {cell build_folder {circuit {}}} {
    variable top
    variable build
    variable devices
    variable rows
    variable row_order
    variable pins
    variable caps
    variable tracks
    variable labels
    set top $cell
    set build [file normalize $build_folder]
    set riot::layout::circuit $circuit
    set devices {}
    set rows {}
    set row_order {}
    set pins {}
    set caps {}
    set tracks {}
    set labels {}

    # Clear stale views so nothing is read back from disk
    set folder [file join $build mag]
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder *.mag] {
        file delete $stale
    }
    cd $folder
    snap internal
    load $cell -silent
    box values 0 0 0 0
    say "cell $cell, build folder $build"
}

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

# Place a cell instance with its origin at a point
proc riot::layout::place_cell {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $instance
}

# Place a member at a point and return its terminals
proc riot::layout::place_member {instance geometry x y} {
    place_cell [dict get $geometry cell] $instance $x $y
    switch [dict get $geometry kind] {
        mos {
            return [wire_mos $geometry $x $y]
        }
        tap {
            stack locali metal2 $x $y
            return [dict create body [list [list $x $y]]]
        }
        block {
            set terminals {}
            foreach port [dict get $geometry ports] {
                lassign $port name offset_x offset_y
                dict lappend terminals $name [list [expr {$x + $offset_x}] [expr {$y + $offset_y}]]
            }
            return $terminals
        }
    }
}

# Place one kit transistor at a point and return its reachable terminals
#
# Terminals map gate, drain, source and body to lists of points, each the
# centre of a via1 pad, so a wire can land on metal1 or metal2 there.
proc riot::layout::device {instance model width length fingers x y {side down}} {
    variable devices
    set geometry [make_mos $instance $model $width $length $fingers $side]
    set terminals [place_member $instance $geometry $x $y]
    dict set geometry x $x
    dict set geometry y $y
    dict set geometry terminals $terminals
    dict set devices $instance $geometry
    return $terminals
}

# Place one substrate or n-well tap at a point and return its metal2 pad
proc riot::layout::tap {instance kind x y} {
    set geometry [make_tap $instance $kind]
    return [lindex [dict get [place_member $instance $geometry $x $y] body] 0]
}

# Add a pin that the router brings to its net's track
proc riot::layout::add_pin {net layer x y channel owner} {
    variable pins
    lappend pins [dict create net $net layer $layer x $x y $y channel $channel owner $owner]
}

# Pack spans {net x1 x2} onto tracks, leftmost first; return net to track
# index, and the number of tracks under the key {}
proc riot::layout::pack {intervals} {
    variable track_gap
    set ends {}
    set result {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net x1 x2
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $track_gap > $x1} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $index $x2
        }
        dict set result $net $index
    }
    dict set result {} [llength $ends]
    return $result
}

# Estimate the tracks of a channel from net spans, before routing
#
# A port, or a net found in another row, runs to the block's left edge for
# its spine or label; the others keep to their own span.
proc riot::layout::estimate_tracks {spans row others left} {
    variable circuit
    set intervals {}
    dict for {net span} $spans {
        lassign $span x1 x2
        if {$net in [dict get $circuit ports] || $net in $others} {
            set x1 $left
        }
        lappend intervals [list $net $x1 [expr {max($x2, $x1 + 0.6)}]]
    }
    return [dict get [pack $intervals] {}]
}

# Return the spans of each net's pins in a row's channel so far
proc riot::layout::pin_spans {row} {
    variable pins
    set spans {}
    foreach pin $pins {
        if {[dict get $pin channel] ne $row} {
            continue
        }
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# Return the height of a channel with a number of tracks
proc riot::layout::channel_height {count} {
    variable track_pitch
    variable channel_margin
    return [expr {2 * $channel_margin + $count * $track_pitch}]
}

# Return the nets with a pin in a row's channel so far, ports first
proc riot::layout::channel_nets {row} {
    variable circuit
    variable pins
    set nets {}
    foreach pin $pins {
        if {[dict get $pin channel] eq $row && [dict get $pin net] ni $nets} {
            lappend nets [dict get $pin net]
        }
    }
    set ordered {}
    foreach net [dict get $circuit ports] {
        if {$net in $nets} {lappend ordered $net}
    }
    foreach net $nets {
        if {$net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}

# Return a row's box
proc riot::layout::row_box {row} {
    variable rows
    return [dict get $rows $row box]
}

# Place a row of instances from the circuit, left to right
#
# Options: -x and -y give the row's lower left corner, or -above ROW puts it
# -spacing over an earlier row and its channel; -side down|up tells where its
# channel lies; -gap sets the space between neighbours; -reserve adds empty
# tracks to the room kept for the channel, for nets that a capacitor brings
# later. An entry tap:psub:NET or tap:nwell:NET adds a substrate or n-well tap
# tied to NET.
proc riot::layout::row {name members args} {
    variable circuit
    variable devices
    variable rows
    variable row_order
    set options [dict merge {-x 0 -y 0 -side down -gap 1.4 -above {} -spacing 1.0 -reserve 0} $args]
    set side [dict get $options -side]
    set gap [dict get $options -gap]
    say "row $name: [llength $members] members, channel $side"

    # Generate every member first to learn the row height
    set made {}
    foreach member $members {
        if {[string match tap:* $member]} {
            lassign [split $member :] - kind net
            set geometry [make_tap $member $kind]
            dict set geometry nets [list $net]
            dict set made $member $geometry
            continue
        }
        set instance [dict get $circuit instances $member]
        set model [dict get $instance model]
        set values [dict get $instance values]
        if {[string match sky130_fd_pr__*fet* $model]} {
            set width [microns [dict get $values w]]
            set length [microns [dict get $values l]]
            set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
            set geometry [make_mos $member $model $width $length $fingers $side]
        } else {
            set geometry [make_block $member $model]
        }
        dict set geometry nets [dict get $instance nets]
        dict set made $member $geometry
    }
    set low 1e9
    set high -1e9
    dict for {member geometry} $made {
        lassign [dict get $geometry box] x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }

    # Find each member's span and each net's span along the row
    set x [dict get $options -x]
    set y [dict get $options -y]
    set cursor $x
    set own_spans {}
    foreach member $members {
        set geometry [dict get $made $member]
        lassign [dict get $geometry box] x1 y1 x2 y2
        set right [expr {$cursor + $x2 - $x1}]
        foreach net [dict get $geometry nets] {
            if {[dict exists $own_spans $net]} {
                lassign [dict get $own_spans $net] low_x high_x
                dict set own_spans $net [list [expr {min($low_x, $cursor)}] [expr {max($high_x, $right)}]]
            } else {
                dict set own_spans $net [list $cursor $right]
            }
        }
        set cursor [expr {$right + $gap}]
    }

    # Put the row above another one, leaving room for the channels between
    set below [dict get $options -above]
    if {$below ne {}} {
        set left $x
        set elsewhere [dict keys $own_spans]
        foreach row $row_order {
            set left [expr {min($left, [lindex [dict get $rows $row keepout] 0])}]
        }
        set y [expr {[lindex [dict get $rows $below keepout] 3] + [dict get $options -spacing]}]
        if {[dict get $rows $below side] eq "up"} {
            set others $elsewhere
            foreach row $row_order {
                if {$row ne $below} {lappend others {*}[channel_nets $row]}
            }
            set count [estimate_tracks [pin_spans $below] $below $others $left]
            set y [expr {$y + [channel_height [expr {$count + [dict get $rows $below reserve]}]]}]
        }
        if {$side eq "down"} {
            set others {}
            foreach row $row_order {
                lappend others {*}[channel_nets $row]
            }
            set count [estimate_tracks $own_spans $name $others $left]
            set y [expr {$y + [channel_height [expr {$count + [dict get $options -reserve]}]]}]
        }
    }

    # Place the members and list their pins
    set cursor $x
    foreach member $members {
        set geometry [dict get $made $member]
        lassign [dict get $geometry box] x1 y1 x2 y2
        set center_x [expr {$cursor - $x1}]
        set center_y [expr {$y - $low}]
        set terminals [place_member $member $geometry $center_x $center_y]
        switch [dict get $geometry kind] {
            mos {
                lassign [dict get $geometry nets] drain gate source body
                set roles [list drain $drain metal2 gate $gate metal2 source $source metal2 body $body metal2]
            }
            tap {
                set roles [list body [lindex [dict get $geometry nets] 0] metal2]
            }
            block {
                set roles {}
                foreach port [dict get $geometry ports] net [dict get $geometry nets] {
                    lappend roles [lindex $port 0] $net metal3
                }
            }
        }
        foreach {terminal net layer} $roles {
            foreach point [dict get $terminals $terminal] {
                add_pin $net $layer {*}$point $name $member.$terminal
            }
        }
        dict set geometry x $center_x
        dict set geometry y $center_y
        dict set geometry terminals $terminals
        dict set devices $member $geometry
        set cursor [expr {$cursor + $x2 - $x1 + $gap}]
    }
    set row_box [list $x $y [expr {$cursor - $gap}] [expr {$y + $high - $low}]]
    dict set rows $name [dict create side $side box $row_box keepout $row_box reserve [dict get $options -reserve]]
    lappend row_order $name
    say "row $name: box [lmap value $row_box {on_grid $value}]"
    return $row_box
}

# Return the terminals of a placed instance
proc riot::layout::terminals {instance} {
    variable devices
    return [dict get $devices $instance terminals]
}

# Place a MIM capacitor from the circuit at a point
#
# The point is the cap's centre, or with -anchor lowerleft the lower left
# corner of its metal3. The cap is drawn on metal3 and metal4 over the rows
# named in -over, whose channels then keep clear of it. Both plates are
# reached on metal4 from the plate edge that faces the channel of row
# -channel.
proc riot::layout::cap {member x y args} {
    variable circuit
    variable rows
    variable caps
    set options [dict merge {-over {} -channel {} -anchor center} $args]
    set instance [dict get $circuit instances $member]
    set model [dict get $instance model]
    if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "$member: $model is not a MIM capacitor"
    }
    set values [dict get $instance values]
    set width [microns [dict get $values w]]
    set length [microns [dict get $values l]]
    lassign [dict get $instance nets] top_net bottom_net
    say "cap $member: $width x $length um, $top_net over $bottom_net"

    # Generate and place the capacitor
    set drawn [generate $model [list w $width l $length nx 1 ny 1 bconnect 1 tconnect 1]]
    set rects [dict get $drawn rects]
    if {[dict get $options -anchor] eq "lowerleft"} {
        lassign [extent $rects] x1 y1
        set x [expr {$x - $x1}]
        set y [expr {$y - $y1}]
    }
    place_cell [dict get $drawn cell] $member $x $y
    set placed [shift [extent $rects] $x $y]

    # Reach the top plate and the bottom plate's metal4 strip
    set plate [shift [lindex [shapes [layer_rects $rects {mimcapcontact}]] 0] $x $y]
    set strip [shift [lindex [shapes [layer_rects $rects {via3}]] 0] $x $y]
    set channel [dict get $options -channel]
    set edge [expr {[dict get $rows $channel side] eq "down" ? 1 : 3}]
    set top_x [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    set bottom_x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    add_pin $top_net metal4 $top_x [lindex $plate $edge] $channel $member.top
    add_pin $bottom_net metal4 $bottom_x [lindex $strip $edge] $channel $member.bottom

    # Keep unrelated metal3 1.34 um from the top plate (capm.11)
    set guarded [grow $placed 1.2]
    foreach row [dict get $options -over] {
        dict set rows $row keepout [union [dict get $rows $row keepout] $guarded]
    }
    dict set caps $member [dict create box $placed guarded $guarded]
    return $placed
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

# Route every net through one channel per row
#
# Each row's channel holds a metal3 track for every net with a pin in the
# row, and nets whose spans do not overlap share a track. Pins drop to their
# track on metal2 (from metal1 and metal2) or metal4 (from metal3 and metal4).
# A net found in several channels is joined by a metal4 spine left of the
# block. Every port's track runs further left to a label in a column of its
# own, so a cell above can drop a metal4 stub onto it.
proc riot::layout::route {} {
    variable circuit
    variable devices
    variable rows
    variable row_order
    variable pins
    variable caps
    variable tracks
    variable labels
    variable stub_width
    variable stub_pitch
    variable track_width
    variable track_pitch
    variable spine_width
    variable spine_pitch
    variable channel_margin
    set ports [dict get $circuit ports]

    # Check that every substrate tie names one net
    set grounds {}
    dict for {member geometry} $devices {
        set kind [dict get $geometry kind]
        if {![dict exists $geometry nets]} {
            continue
        }
        if {($kind eq "mos" && [string match *nfet* [dict get $geometry model]])
                || ($kind eq "tap" && [dict get $geometry tap] eq "psub")} {
            set net [lindex [dict get $geometry nets] end]
            if {$net ni $grounds} {lappend grounds $net}
        }
    }
    if {[llength $grounds] > 1} {
        error "substrate ties name several nets ([join $grounds {, }]), which the substrate shorts"
    }

    # Collect the nets of each channel, ports first
    set channel_nets {}
    foreach row $row_order {
        dict set channel_nets $row [channel_nets $row]
    }

    # Check that no two stubs of different nets crowd each other
    foreach row $row_order {
        set list {}
        foreach pin $pins {
            if {[dict get $pin channel] eq $row} {
                set layer [expr {[dict get $pin layer] in {metal1 metal2} ? "metal2" : "metal4"}]
                lappend list [list [dict get $pin x] [dict get $pin net] $layer [dict get $pin owner]]
            }
        }
        set list [lsort -real -index 0 $list]
        foreach one $list {
            foreach other $list {
                lassign $one x1 net1 layer1 owner1
                lassign $other x2 net2 layer2 owner2
                if {$layer1 eq $layer2 && $net1 ne $net2 && $x1 <= $x2 && $owner1 ne $owner2
                        && $x2 - $x1 < [dict get $stub_pitch $layer1] - 1e-6} {
                    error "stubs of $owner1 ($net1) and $owner2 ($net2) are [on_grid [expr {$x2 - $x1}]] um apart on $layer1"
                }
            }
        }
    }

    # Give each net in several channels a spine, left of everything
    set left 1e9
    foreach row $row_order {
        set left [expr {min($left, [lindex [dict get $rows $row keepout] 0])}]
    }
    set count {}
    dict for {row nets} $channel_nets {
        foreach net $nets {dict incr count $net}
    }
    set spines {}
    set column [expr {$left - $channel_margin - $spine_width / 2.0}]
    dict for {net number} $count {
        if {$number > 1} {
            dict set spines $net $column
            set column [expr {$column - $spine_pitch}]
        }
    }

    # Give each port a label column and the first channel that has it
    set labelled {}
    foreach net $ports {
        foreach row $row_order {
            if {$net in [dict get $channel_nets $row]} {
                dict set labelled $net [list $row $column]
                set column [expr {$column - $spine_pitch}]
                break
            }
        }
        if {![dict exists $labelled $net]} {
            error "port $net has no pin in any channel"
        }
    }

    # Pack each channel's nets onto tracks, leftmost span first
    set spans {}
    set used {}
    foreach row $row_order {
        set intervals {}
        foreach net [dict get $channel_nets $row] {
            set xs {}
            foreach pin $pins {
                if {[dict get $pin channel] eq $row && [dict get $pin net] eq $net} {
                    lappend xs [dict get $pin x]
                }
            }
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            if {[dict exists $labelled $net] && [lindex [dict get $labelled $net] 0] eq $row} {
                lappend xs [lindex [dict get $labelled $net] 1]
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            lappend intervals [list $net $x1 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]]
        }
        set packed [pack $intervals]
        foreach item $intervals {
            lassign $item net x1 x2
            dict set spans $row $net [list [dict get $packed $net] $x1 $x2]
        }
        dict set used $row [dict get $packed {}]
    }

    # Check that no channel runs into a row or a capacitor
    foreach row $row_order {
        set count [dict get $used $row]
        lassign [dict get $rows $row keepout] kx1 ky1 kx2 ky2
        if {[dict get $rows $row side] eq "down"} {
            set band [list $kx1 [expr {$ky1 - [channel_height $count]}] $kx2 $ky1]
        } else {
            set band [list $kx1 $ky2 $kx2 [expr {$ky2 + [channel_height $count]}]]
        }
        set others {}
        foreach other $row_order {
            if {$other ne $row} {
                lappend others $other [dict get $rows $other box]
            }
        }
        dict for {member item} $caps {
            lappend others $member [dict get $item guarded]
        }
        foreach {other box} $others {
            lassign $band bx1 by1 bx2 by2
            lassign $box ox1 oy1 ox2 oy2
            if {$bx1 < $ox2 && $ox1 < $bx2 && $by1 < $oy2 && $oy1 < $by2} {
                error "the channel of row $row ($count tracks) runs into $other: give more -spacing or -reserve"
            }
        }
    }

    # Draw the tracks
    set tracks {}
    foreach row $row_order {
        set side [dict get $rows $row side]
        lassign [dict get $rows $row keepout] kx1 ky1 kx2 ky2
        dict for {net span} [dict get $spans $row] {
            lassign $span index x1 x2
            if {$side eq "down"} {
                set track_y [expr {$ky1 - $channel_margin - $track_width / 2.0 - $index * $track_pitch}]
            } else {
                set track_y [expr {$ky2 + $channel_margin + $track_width / 2.0 + $index * $track_pitch}]
            }
            wire metal3 $x1 $track_y $x2 $track_y $track_width
            dict set tracks $row $net [list $track_y $x1 $x2]
        }
        say "channel $row: [dict size [dict get $spans $row]] nets on [dict get $used $row] tracks"
    }

    # Drop each pin to its track
    foreach pin $pins {
        set net [dict get $pin net]
        set layer [dict get $pin layer]
        set x [dict get $pin x]
        set y [dict get $pin y]
        set track_y [lindex [dict get $tracks [dict get $pin channel] $net] 0]
        switch $layer {
            metal1 {
                via via1 $x $y
                set stub metal2
            }
            metal2 {
                set stub metal2
            }
            metal3 {
                via via3 $x $y
                set stub metal4
            }
            metal4 {
                set stub metal4
            }
        }
        rectangle $stub [expr {$x - [dict get $stub_width $stub] / 2.0}] $y \
            [expr {$x + [dict get $stub_width $stub] / 2.0}] $track_y
        via [expr {$stub eq "metal2" ? "via2" : "via3"}] $x $track_y
    }

    # Join nets that appear in several channels
    dict for {net x} $spines {
        set ys {}
        dict for {row list} $tracks {
            if {[dict exists $list $net]} {
                set track_y [lindex [dict get $list $net] 0]
                lappend ys $track_y
                via via3 $x $track_y
            }
        }
        rectangle metal4 [expr {$x - $spine_width / 2.0}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $spine_width / 2.0}] [tcl::mathfunc::max {*}$ys]
        say "spine $net at x [on_grid $x]"
    }

    # Label the ports in the subcircuit's order
    set labels {}
    set index 1
    set half [expr {$track_width / 2.0}]
    foreach net $ports {
        lassign [dict get $labelled $net] row x
        set track_y [lindex [dict get $tracks $row $net] 0]
        port_label $net $index metal3 [expr {$x - $half}] [expr {$track_y - $half}] \
            [expr {$x + $half}] [expr {$track_y + $half}]
        lappend labels [list $net $x $track_y]
        incr index
    }
    say "routed [llength $pins] pins, [dict size $spines] spines, [llength $ports] ports"
}

# Check the cell, then save it, write GDS and its port list
proc riot::layout::finish {gds_path} {
    variable top
    variable build
    variable labels
    variable internal_unit
    select top cell
    set outline [lmap value [box values] {expr {$value * $internal_unit}}]
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq {}} {
        set errors 0
    }
    say "magic drc: $errors errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            say "  [llength $boxes] x $rule"
            foreach item [lrange $boxes 0 4] {
                say "    at [lmap value $item {on_grid [expr {$value * $internal_unit}]}] um"
            }
        }
    }

    # Write the views
    save $top
    file mkdir [file dirname $gds_path]
    gds write $gds_path
    set handle [open [file join $build $top.pins] w]
    puts $handle [list box $outline ports $labels]
    close $handle
    say "wrote $gds_path, [format %.1f [expr {([lindex $outline 2] - [lindex $outline 0]) * ([lindex $outline 3] - [lindex $outline 1])}]] um2"
    return $errors
}
