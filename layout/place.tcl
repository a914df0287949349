# Layout placement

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

# Return a row's box
proc riot::layout::row_box {row} {
    variable rows
    return [dict get $rows $row box]
}

# Place a row of instances from the circuit, left to right
#
# Options: -x and -y give the row's lower left corner, or -above ROW puts it
# -spacing over an earlier row and its channel; -side down|up tells where its
# channel lies; -gap sets the space between neighbours and -same the space
# between two n-channel or two p-channel neighbours; -reserve adds empty
# tracks to the room kept for the channel, for nets that a capacitor brings
# later, and -tracks sets that room outright. With -share 1 the row faces the
# channel of the row given by -above, which must lie up, and has none of its
# own. A thick-oxide device keeps thick_gap from every neighbour, for the
# spacing of its diffusion to a thin-oxide n-well. An entry tap:psub:NET or
# tap:nwell:NET adds a substrate or n-well tap tied to NET.
proc riot::layout::row {name members args} {
    variable circuit
    variable devices
    variable caps
    variable rows
    variable row_order
    variable thick_gap
    set options [dict merge {-x 0 -y 0 -side down -gap 1.4 -same {} -above {} -spacing 1.0 -reserve 0 -share 0 -tracks {}} $args]
    set side [dict get $options -side]
    set gap [dict get $options -gap]
    set same [expr {[dict get $options -same] eq {} ? $gap : [dict get $options -same]}]
    set channel $name
    set below [dict get $options -above]
    if {[dict get $options -share]} {
        if {$below eq {} || [dict get $rows $below side] ne "up"} {
            error "row $name: -share needs -above a row whose channel lies up"
        }
        set side down
        set channel $below
    }
    say "row $name: [llength $members] members, channel [expr {$channel eq $name ? $side : "of $channel"}]"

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
    set tallest 0
    set kinds {}
    dict for {member geometry} $made {
        lassign [dict get $geometry box] x1 y1 x2 y2
        if {[dict get $geometry kind] eq "block"} {
            set tallest [expr {max($tallest, $y2 - $y1)}]
        } else {
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        switch [dict get $geometry kind] {
            mos {
                switch -glob [dict get $geometry model] {
                    *03v3* {lappend kinds thick}
                    *nfet* {lappend kinds n}
                    default {lappend kinds p}
                }
            }
            tap {lappend kinds [expr {[dict get $geometry tap] eq "nwell" ? "p" : "tap"}]}
            default {lappend kinds [dict get $geometry kind]}
        }
    }
    if {$high < $low} {
        set low 0
        set high 0
    }
    set height [expr {max($high - $low, $tallest)}]

    # Find each member's span and each net's span along the row
    set x [dict get $options -x]
    set y [dict get $options -y]
    set gaps {}
    foreach kind [lrange $kinds 0 end-1] next [lrange $kinds 1 end] {
        if {$kind eq $next && $kind in {n p}} {
            lappend gaps $same
        } elseif {"thick" in [list $kind $next]} {
            lappend gaps [expr {max($gap, $thick_gap)}]
        } else {
            lappend gaps $gap
        }
    }
    lappend gaps 0
    set cursor $x
    set own_spans {}
    foreach member $members space $gaps {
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
        set cursor [expr {$right + $space}]
    }

    # Put the row above another one, leaving room for the channels between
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
            set spans [pin_spans $below]
            if {$channel eq $below} {
                dict for {net span} $own_spans {
                    if {[dict exists $spans $net]} {
                        set span [list [expr {min([lindex $span 0], [lindex [dict get $spans $net] 0])}] \
                            [expr {max([lindex $span 1], [lindex [dict get $spans $net] 1])}]]
                    }
                    dict set spans $net $span
                }
                dict set rows $below reserve [expr {[dict get $rows $below reserve] + [dict get $options -reserve]}]
            }
            set count [estimate_tracks $spans $below $others $left]
            set count [expr {$count + [dict get $rows $below reserve]}]
            if {$channel eq $below && [dict get $options -tracks] ne {}} {
                set count [dict get $options -tracks]
            } elseif {[dict get $rows $below tracks] ne {}} {
                set count [dict get $rows $below tracks]
            }
            set y [expr {$y + [channel_height $count]}]
        }
        if {$side eq "down" && $channel eq $name} {
            set others {}
            foreach row $row_order {
                lappend others {*}[channel_nets $row]
            }
            set count [expr {[estimate_tracks $own_spans $name $others $left] + [dict get $options -reserve]}]
            if {[dict get $options -tracks] ne {}} {
                set count [dict get $options -tracks]
            }
            set y [expr {$y + [channel_height $count]}]
        }
    }

    # Place the members and list their pins
    #
    # Devices and taps share one centre line, and a block keeps its edge on
    # the row's channel side, so the devices beside a tall block sit next to
    # the channel too.
    set cursor $x
    foreach member $members space $gaps {
        set geometry [dict get $made $member]
        lassign [dict get $geometry box] x1 y1 x2 y2
        set center_x [expr {$cursor - $x1}]
        if {[dict get $geometry kind] eq "block"} {
            set center_y [expr {$side eq "down" ? $y - $y1 : $y + $height - $y2}]
        } else {
            set center_y [expr {$side eq "down" ? $y - $low : $y + $height - $high}]
        }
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
                set ports [dict get $geometry ports]
                set nets [dict get $geometry nets]
                if {[llength $ports] != [llength $nets]} {
                    error "$member: [dict get $geometry cell] has [llength $ports] port labels but the netlist gives [llength $nets] nets"
                }
                set roles {}
                foreach port $ports net $nets {
                    lappend roles [lindex $port 0] $net metal3
                }

                # Keep via stacks clear of the block's capacitors
                set index 0
                foreach keepout [dict get $geometry keepouts] {
                    set moved [shift $keepout $center_x $center_y]
                    dict set caps $member/[incr index] [dict create box $moved guarded $moved]
                }
            }
        }
        foreach {terminal net layer} $roles {
            foreach point [dict get $terminals $terminal] {
                add_pin $net $layer {*}$point $channel $member.$terminal
            }
        }
        dict set geometry x $center_x
        dict set geometry y $center_y
        dict set geometry terminals $terminals
        dict set devices $member $geometry
        set cursor [expr {$cursor + $x2 - $x1 + $space}]
    }
    set row_box [list $x $y $cursor [expr {$y + $height}]]
    dict set rows $name [dict create side $side box $row_box keepout $row_box \
        reserve [dict get $options -reserve] tracks [dict get $options -tracks]]
    lappend row_order $name
    say "row $name: box [lmap value $row_box {on_grid $value}]"
    return $row_box
}

# Return the terminals of a placed instance
proc riot::layout::terminals {instance} {
    variable devices
    return [dict get $devices $instance terminals]
}
