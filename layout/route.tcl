# Layout channel routing

# Add a pin that the router brings to its net's track
proc riot::layout::add_pin {net layer x y channel owner} {
    variable pins
    lappend pins [dict create net $net layer $layer x $x y $y channel $channel owner $owner]
}

# Pack spans {key x1 x2 ?floor?} onto tracks, leftmost first, keeping each
# pair {lower upper} of constraints in that order and no key below its floor
# index; return key to track index, and the number of tracks under the key {}
proc riot::layout::pack {intervals {constraints {}}} {
    variable track_gap
    set waiting [lsort -real -index 1 $intervals]
    set result {}
    set index 0
    while {[llength $waiting] > 0} {
        set ready {}
        set later {}
        foreach item $waiting {
            lassign $item key - - floor
            set blocked [expr {$floor ne {} && $index < $floor}]
            foreach pair $constraints {
                lassign $pair lower upper
                if {$upper eq $key && ![dict exists $result $lower]} {
                    set blocked 1
                    break
                }
            }
            lappend [expr {$blocked ? "later" : "ready"}] $item
        }
        set rising 0
        foreach item $waiting {
            if {[lindex $item 3] ne {} && [lindex $item 3] > $index} {
                set rising 1
            }
        }
        if {$ready eq {} && !$rising} {
            error "the tracks of [join [lmap item $waiting {lindex $item 0}] {, }] cannot be ordered"
        }
        set end -1e9
        foreach item $ready {
            lassign $item key x1 x2
            if {$x1 >= $end + $track_gap} {
                dict set result $key $index
                set end $x2
            } else {
                lappend later $item
            }
        }
        set waiting [lsort -real -index 1 $later]
        incr index
    }
    dict set result {} $index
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

# Route every net through one channel per row
#
# Each row's channel holds a metal1 track for every net with a pin in the
# row, and nets whose spans do not overlap share a track. Pins drop to their
# track on metal2 (from metal1 and metal2) or metal4 (from metal3 and metal4,
# through a via stack that must lie clear of every capacitor). A net found in
# several channels is joined by a metal2 spine left of the block. Every
# port's track runs further left to a metal3 label in a column of its own, so
# a cell above can drop a metal4 stub onto it.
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
    variable label_pitch
    variable channel_margin
    variable via_pads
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

    # Sort each channel's pins by the side they come from
    #
    # Two rows can face one channel. A net with pins on both sides that needs
    # a spine anyway gets a track for each side, so the supplies never force
    # an order on the other tracks, and such a net's capacitor plate gets a
    # track of its own, free to lie as far out as the plate needs.
    set spread {}
    foreach pin $pins {
        dict lappend spread [dict get $pin net] [dict get $pin channel]
    }
    set keyed {}
    set channel_keys {}
    foreach row $row_order {
        dict set channel_keys $row {}
    }
    foreach pin $pins {
        set row [dict get $pin channel]
        set net [dict get $pin net]
        lassign [dict get $rows $row keepout] kx1 ky1 kx2 ky2
        set y [dict get $pin y]
        set near [expr {[dict get $rows $row side] eq "up" ? $y <= $ky2 : $y >= $ky1}]
        set member [lindex [split [dict get $pin owner] .] 0]
        if {[dict exists $caps $member]} {
            lassign [dict get $caps $member box] - cy1 - cy2
            set middle [expr {($cy1 + $cy2) / 2.0}]
            set near [expr {[dict get $rows $row side] eq "up" ? $middle <= $ky2 : $middle >= $ky1}]
        }
        dict set pin near $near
        dict set pin key $net
        if {!$near && [dict get $pin layer] in {metal1 metal2}} {
            set shared 0
            foreach other $pins {
                if {[dict get $other channel] eq $row && [dict get $other net] eq $net
                        && [dict get $other layer] in {metal1 metal2} && [dict get $other y] != $y} {
                    set other_y [dict get $other y]
                    if {[dict get $rows $row side] eq "up" ? $other_y <= $ky2 : $other_y >= $ky1} {
                        set shared 1
                        break
                    }
                }
            }
            if {$shared && ($net in $ports || [llength [lsort -unique [dict get $spread $net]]] > 1)} {
                dict set pin key $net/far
            }
        }
        set spined [expr {$net in $ports || [llength [lsort -unique [dict get $spread $net]]] > 1}]
        if {$spined && [dict get $pin layer] in {metal3 metal4}} {
            dict set pin key $net/[lindex [split [dict get $pin owner] .] 0]
        }
        lappend keyed $pin
        if {[dict get $pin key] ni [dict get $channel_keys $row]} {
            dict lappend channel_keys $row [dict get $pin key]
        }
    }

    # Order the tracks so that no stub crosses another net's stub or via
    #
    # A stub from the row's own side must end below (nearer the row than) any
    # stub of another net that comes from the far side at the same place, and
    # a capacitor's via stack sits between the two.
    set constraints {}
    foreach row $row_order {
        dict set constraints $row {}
        set list {}
        foreach pin $keyed {
            if {[dict get $pin channel] eq $row} {
                lappend list $pin
            }
        }
        foreach one $list {
            foreach other $list {
                set net1 [dict get $one net]
                set net2 [dict get $other net]
                set x1 [dict get $one x]
                set x2 [dict get $other x]
                set owner1 [dict get $one owner]
                set owner2 [dict get $other owner]
                if {[dict get $one key] eq [dict get $other key] || $owner1 eq $owner2 || $x1 > $x2} {
                    continue
                }
                set layer1 [expr {[dict get $one layer] in {metal1 metal2} ? "metal2" : "metal4"}]
                set layer2 [expr {[dict get $other layer] in {metal1 metal2} ? "metal2" : "metal4"}]
                if {$x2 - $x1 >= [dict get $stub_pitch $layer1] - 1e-6 && $x2 - $x1 >= [dict get $stub_pitch $layer2] - 1e-6} {
                    continue
                }
                set message "stubs of $owner1 ($net1) and $owner2 ($net2) are [on_grid [expr {$x2 - $x1}]] um apart"
                set key1 [dict get $one key]
                set key2 [dict get $other key]
                set near1 [dict get $one near]
                set near2 [dict get $other near]
                if {$layer1 eq "metal4" && $layer2 eq "metal4"} {
                    error "$message on metal4"
                } elseif {$layer1 eq "metal4" || $layer2 eq "metal4"} {
                    # The stack's pads meet the other stub only beyond its track
                    if {$layer1 eq "metal4"} {
                        lassign [list $key2 $near2 $key1] stub_key stub_near stack_key
                    } else {
                        lassign [list $key1 $near1 $key2] stub_key stub_near stack_key
                    }
                    dict lappend constraints $row [expr {$stub_near ? [list $stub_key $stack_key] : [list $stack_key $stub_key]}]
                } elseif {$near1 == $near2} {
                    error "$message on metal2"
                } else {
                    dict lappend constraints $row [expr {$near1 ? [list $key1 $key2] : [list $key2 $key1]}]
                }
            }
        }
    }

    # Give each net on several tracks a spine beside the block, on the side nearer its pins
    set left 1e9
    set right -1e9
    foreach row $row_order {
        lassign [dict get $rows $row keepout] kx1 - kx2
        set left [expr {min($left, $kx1)}]
        set right [expr {max($right, $kx2)}]
    }
    set middle [expr {($left + $right) / 2.0}]
    set count {}
    dict for {row keys} $channel_keys {
        foreach key $keys {dict incr count [lindex [split $key /] 0]}
    }
    set where {}
    foreach pin $keyed {
        dict lappend where [dict get $pin net] [dict get $pin x]
    }
    set column [dict create \
        left [expr {$left - $channel_margin - $spine_width / 2.0}] \
        right [expr {$right + $channel_margin + $spine_width / 2.0}]]
    set step {left -1 right 1}
    set spines {}
    set sides {}
    dict for {net xs} $where {
        dict set sides $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] < $middle ? "left" : "right"}]
    }
    dict for {net number} $count {
        if {$number > 1} {
            set side [dict get $sides $net]
            dict set spines $net [dict get $column $side]
            dict set column $side [expr {[dict get $column $side] + [dict get $step $side] * $spine_pitch}]
        }
    }

    # Give each port a label column beyond the spines and capacitors, and the first track that has it
    set labelled {}
    foreach side {left right} {
        dict set column $side [expr {[dict get $column $side] + [dict get $step $side] * ($label_pitch - $spine_pitch)}]
    }
    dict for {member item} $caps {
        lassign [dict get $item guarded] cx1 - cx2
        dict set column left [expr {min([dict get $column left], $cx1 - $label_pitch)}]
        dict set column right [expr {max([dict get $column right], $cx2 + $label_pitch)}]
    }
    foreach net $ports {
        if {![dict exists $sides $net]} {
            error "port $net has no pin in any channel"
        }
        set side [dict get $sides $net]
        foreach row $row_order {
            foreach key [dict get $channel_keys $row] {
                if {[lindex [split $key /] 0] eq $net && ![dict exists $labelled $net]} {
                    dict set labelled $net [list $row $key [dict get $column $side]]
                    dict set column $side [expr {[dict get $column $side] + [dict get $step $side] * $label_pitch}]
                }
            }
        }
    }

    # Keep the via stack of a capacitor's pin clear of every capacitor on the row's side
    set floors {}
    foreach row $row_order {
        lassign [dict get $rows $row keepout] kx1 ky1 kx2 ky2
        foreach key [dict get $channel_keys $row] {
            dict set floors $row $key 0
        }
        if {[dict get $rows $row side] eq "up"} {
            set base [expr {$ky2 + $channel_margin + $track_width / 2.0}]
        } else {
            set base [expr {$ky1 - $channel_margin - $track_width / 2.0}]
        }
        foreach pin $keyed {
            if {[dict get $pin channel] ne $row || [dict get $pin layer] ni {metal3 metal4}} {
                continue
            }
            set x [dict get $pin x]
            set key [dict get $pin key]
            dict for {member item} $caps {
                lassign [dict get $item guarded] cx1 cy1 cx2 cy2
                if {$x < $cx1 - 0.2 || $x > $cx2 + 0.2} {
                    continue
                }
                if {[dict get $rows $row side] eq "up"} {
                    set reach [expr {$cy2 + 0.2 - $base}]
                    set beside [expr {($cy1 + $cy2) / 2.0 <= $ky2}]
                } else {
                    set reach [expr {$base - $cy1 + 0.2}]
                    set beside [expr {($cy1 + $cy2) / 2.0 >= $ky1}]
                }
                if {$beside} {
                    set floor [expr {max(0, int(ceil($reach / $track_pitch - 1e-6)))}]
                    dict set floors $row $key [expr {max($floor, [dict get $floors $row $key])}]
                }
            }
        }
    }

    # Pack each channel's nets onto tracks in that order, leftmost span first
    set spans {}
    set used {}
    foreach row $row_order {
        set intervals {}
        dict set spans $row {}
        foreach key [dict get $channel_keys $row] {
            set net [lindex [split $key /] 0]
            set xs {}
            foreach pin $keyed {
                if {[dict get $pin channel] eq $row && [dict get $pin key] eq $key} {
                    lappend xs [dict get $pin x]
                }
            }
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            if {[dict exists $labelled $net] && [lrange [dict get $labelled $net] 0 1] eq [list $row $key]} {
                lappend xs [lindex [dict get $labelled $net] 2]
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            lappend intervals [list $key $x1 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}] [dict get $floors $row $key]]
        }
        if {[catch {pack $intervals [dict get $constraints $row]} packed]} {
            error "channel $row: $packed"
        }
        foreach item $intervals {
            lassign $item key x1 x2
            dict set spans $row $key [list [dict get $packed $key] $x1 $x2]
        }
        dict set used $row [dict get $packed {}]
    }

    # Check that no channel runs into another row
    foreach row $row_order {
        set count [dict get $used $row]
        if {$count == 0} {
            continue
        }
        lassign [dict get $rows $row keepout] kx1 ky1 kx2 ky2
        if {[dict get $rows $row side] eq "down"} {
            set band [list $kx1 [expr {$ky1 - [channel_height $count]}] $kx2 $ky1]
        } else {
            set band [list $kx1 $ky2 $kx2 [expr {$ky2 + [channel_height $count]}]]
        }
        foreach other $row_order {
            if {$other eq $row} {
                continue
            }
            lassign $band bx1 by1 bx2 by2
            lassign [dict get $rows $other box] ox1 oy1 ox2 oy2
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
        dict set tracks $row {}
        dict for {key span} [dict get $spans $row] {
            lassign $span index x1 x2
            if {$side eq "down"} {
                set track_y [expr {$ky1 - $channel_margin - $track_width / 2.0 - $index * $track_pitch}]
            } else {
                set track_y [expr {$ky2 + $channel_margin + $track_width / 2.0 + $index * $track_pitch}]
            }
            wire metal1 $x1 $track_y $x2 $track_y $track_width
            dict set tracks $row $key [list $track_y $x1 $x2]
        }
        if {[dict size [dict get $spans $row]] > 0} {
            say "channel $row: [dict size [dict get $spans $row]] nets on [dict get $used $row] tracks"
        }
    }

    # Drop each pin to its track
    set landings {}
    set anchors {}
    foreach pin $keyed {
        set net [dict get $pin net]
        set layer [dict get $pin layer]
        set x [dict get $pin x]
        set y [dict get $pin y]
        set track_y [lindex [dict get $tracks [dict get $pin channel] [dict get $pin key]] 0]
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
        if {$stub eq "metal2"} {
            dict lappend landings [list [dict get $pin channel] [dict get $pin key]] $x
            continue
        }
        dict for {member item} $caps {
            lassign [dict get $item guarded] cx1 cy1 cx2 cy2
            if {$x > $cx1 - 0.2 && $x < $cx2 + 0.2 && $track_y > $cy1 - 0.2 && $track_y < $cy2 + 0.2} {
                error "[dict get $pin owner] ($net) drops to its track under $member: move the capacitor or its -channel"
            }
        }
        stack metal4 metal1 $x $track_y
        dict lappend anchors [list [dict get $pin channel] [dict get $pin key]] $x
    }

    # Land the metal2 stubs on their tracks
    #
    # Two landings of one net that nearly touch, or a landing beside the net's
    # capacitor stack, share one via and a filled pad, since separate pads
    # would leave a notch and the cuts would crowd.
    lassign [dict get $via_pads via1 metal1] pad_width pad_height
    set reach [expr {[dict get $stub_pitch metal2] + $pad_width}]
    dict for {place xs} $landings {
        set track_y [lindex [dict get $tracks {*}$place] 0]
        set stacks [expr {[dict exists $anchors $place] ? [dict get $anchors $place] : {}}]
        set last -1e9
        foreach x [lsort -real -unique $xs] {
            set partner $last
            foreach stack $stacks {
                if {abs($stack - $x) < abs($partner - $x)} {
                    set partner $stack
                }
            }
            if {abs($x - $partner) < $reach} {
                foreach layer {metal1 metal2} {
                    rectangle $layer [expr {min($x, $partner) - $pad_width / 2.0}] [expr {$track_y - $pad_height / 2.0}] \
                        [expr {max($x, $partner) + $pad_width / 2.0}] [expr {$track_y + $pad_height / 2.0}]
                }
            } else {
                via via1 $x $track_y
                set last $x
            }
        }
    }

        # Join the tracks of each net that has several
    dict for {net x} $spines {
        set ys {}
        dict for {row list} $tracks {
            dict for {key -} $list {
                if {[lindex [split $key /] 0] eq $net} {
                    set track_y [lindex [dict get $list $key] 0]
                    lappend ys $track_y
                    via via1 $x $track_y
                }
            }
        }
        rectangle metal2 [expr {$x - $spine_width / 2.0}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $spine_width / 2.0}] [tcl::mathfunc::max {*}$ys]
        say "spine $net at x [on_grid $x]"
    }

    # Label the ports in the subcircuit's order
    set labels {}
    set index 1
    set half [expr {[lindex [dict get $via_pads via2 metal3] 0] / 2.0}]
    foreach net $ports {
        lassign [dict get $labelled $net] row key x
        set track_y [lindex [dict get $tracks $row $key] 0]
        stack metal1 metal3 $x $track_y
        port_label $net $index metal3 [expr {$x - $half}] [expr {$track_y - $half}] \
            [expr {$x + $half}] [expr {$track_y + $half}]
        lappend labels [list $net $x $track_y]
        incr index
    }
    say "routed [llength $pins] pins, [dict size $spines] spines, [llength $ports] ports"
}
