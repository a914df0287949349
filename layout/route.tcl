# Layout channel routing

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
