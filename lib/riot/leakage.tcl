# Power-down leakage
namespace eval riot::leakage {
    variable rails {VDD 1 VSS 0 EN 0}
    variable transistors {nfet pfet nfet_lvt pfet_lvt native}
    variable shown 10
    variable row 100e-9
    variable target 10e-9
}

proc riot::leakage::refuse {what reason} {
    return -code error -errorcode [list RIOT LEAKAGE $what] "leakage: $reason"
}

# Check one device entry before it is used
proc riot::leakage::check {device where} {
    variable transistors
    if {![string is list $device] || [llength $device] % 2 || ![dict exists $device kind] || ![dict exists $device name]} {
        set place [expr {$where eq "" ? "the top list" : [string trimright $where .]}]
        refuse device "$place: the entry '[string range $device 0 80]' is not a device dict with a name and a kind"
    }
    set name ${where}X[dict get $device name]
    switch -- [dict get $device kind] {
        mim {
            return
        }
        block {
            foreach key {cell nets} {
                if {![dict exists $device $key]} {
                    refuse device "$name: the block has no $key"
                }
            }
            return
        }
    }
    if {[dict get $device kind] ni $transistors} {
        refuse device "$name: unknown kind '[dict get $device kind]'"
    }
    foreach key {d g s b} {
        if {![dict exists $device $key] || ![regexp {^[^\s{}]+$} [dict get $device $key]]} {
            refuse device "$name: terminal $key is missing or not one net"
        }
    }
    foreach key {w l} {
        if {![dict exists $device $key] || ![string is double -strict [dict get $device $key]] || !([dict get $device $key] > 0)} {
            refuse device "$name: $key is missing or not a positive size in um"
        }
    }
    if {[dict exists $device nf] && (![string is integer -strict [dict get $device nf]] || [dict get $device nf] < 1)} {
        refuse device "$name: nf '[dict get $device nf]' is not a whole number of fingers"
    }
}

# Flatten a device list and its blocks into transistors with hierarchical names
#
# Cells maps each block's cell to its ports and device list. A net of a block
# that is not a port takes the instance path as a prefix (XCCO.ENB).
proc riot::leakage::flatten {devices cells {prefix ""} {map {}}} {
    set flat {}
    foreach device $devices {
        check $device $prefix
        set name ${prefix}X[dict get $device name]
        switch -- [dict get $device kind] {
            mim {
                continue
            }
            block {
                set cell [dict get $device cell]
                if {![dict exists $cells $cell]} {
                    refuse device "$name: no device list for cell '$cell'"
                }
                lassign [dict get $cells $cell] ports members
                set nets [dict get $device nets]
                if {[llength $nets] != [llength $ports]} {
                    refuse device "$name: [llength $nets] nets for the [llength $ports] ports of $cell"
                }
                set inner {}
                foreach port $ports net $nets {
                    dict set inner $port [net $net $prefix $map]
                }
                lappend flat {*}[flatten $members $cells $name. $inner]
            }
            default {
                foreach key {d g s b} {
                    dict set device $key [net [dict get $device $key] $prefix $map]
                }
                if {![dict exists $device nf]} {
                    dict set device nf 1
                }
                dict set device name $name
                lappend flat $device
            }
        }
    }
    return $flat
}

proc riot::leakage::net {net prefix map} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$prefix eq ""} {
        return $net
    }
    return $prefix$net
}

# Return on, off or unknown for a transistor at the levels found so far
#
# A gate tied to the device's own drain or source conducts as a diode, but
# not when that net is a rail: a PMOS with gate and source at VDD is off.
proc riot::leakage::state {device levels} {
    variable rails
    set kind [dict get $device kind]
    set gate [dict get $device g]
    if {$kind eq "native"} {
        return on
    }
    if {($gate eq [dict get $device d] || $gate eq [dict get $device s]) && ![dict exists $rails $gate]} {
        return on
    }
    if {![dict exists $levels $gate]} {
        return unknown
    }
    set high [dict get $levels $gate]
    if {[string match p* $kind]} {
        set high [expr {!$high}]
    }
    return [expr {$high ? "on" : "off"}]
}

# Spread one rail through the conducting devices, stopping at every rail
proc riot::leakage::spread {links start} {
    variable rails
    set from [dict create $start {}]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {$net ne $start && [dict exists $rails $net]} {
            continue
        }
        if {![dict exists $links $net]} {
            continue
        }
        foreach link [dict get $links $net] {
            lassign $link device other
            if {![dict exists $from $other]} {
                dict set from $other [list $net $device]
                lappend queue $other
            }
        }
    }
    return $from
}

# Find each net's level with EN low, repeating until no gate changes
proc riot::leakage::levels {devices} {
    variable rails
    set levels $rails
    while 1 {
        # Join the drain and source of every conducting device
        set links [dict create]
        foreach device $devices {
            if {[state $device $levels] eq "on"} {
                set name [dict get $device name]
                dict lappend links [dict get $device d] [list $name [dict get $device s]]
                dict lappend links [dict get $device s] [list $name [dict get $device d]]
            }
        }

        # Give each net the level of the rail it reaches, refusing a path between two levels
        set next $rails
        dict for {rail level} $rails {
            set from [spread $links $rail]
            dict for {net step} $from {
                if {![dict exists $rails $net]} {
                    dict set next $net $level
                } elseif {[dict get $rails $net] != $level} {
                    set path {}
                    for {set at $net} {$at ne $rail} {set at [lindex [dict get $from $at] 0]} {
                        lappend path [lindex [dict get $from $at] 1]
                    }
                    refuse short "$rail and $net are joined with EN low through [join [lreverse $path] {, }]"
                }
            }
        }
        if {[dict size $next] == [dict size $levels]} {
            return $levels
        }
        set levels $next
    }
}

# Pick the table geometry of the same model and length, nearest in finger width
proc riot::leakage::geometry {device} {
    set model [dict get $riot::netlist::models [dict get $device kind]]
    set length [dict get $device l]
    set finger [expr {double([dict get $device w]) / [dict get $device nf]}]
    set best {}
    foreach name [lsort [dict keys $riot::devices::geometry]] {
        set entry [dict get $riot::devices::geometry $name]
        if {[dict get $entry model] ne $model || abs([dict get $entry l] - $length) > 1e-6} {
            continue
        }
        if {![dict exists $riot::devices::table $name tt 27 ioff_1v2]} {
            continue
        }
        set miss [expr {abs(log($finger / [dict get $entry w]))}]
        if {$best eq "" || $miss < [lindex $best 0] - 1e-9} {
            set best [list $miss $name [dict get $entry w]]
        }
    }
    if {$best eq ""} {
        refuse geometry "[dict get $device name]: the device table has no $model of L [dict get $device l] um; add one to char/devices.tcl"
    }
    return [lrange $best 1 2]
}

# Sort the transistors with EN low into leaking, unresolved and quiet ones
#
# A device leaks when it is off and its drain and source sit at different
# levels. It is unresolved when its gate, drain or source has no level.
proc riot::leakage::analyse {devices cells} {
    set flat [flatten $devices $cells]
    set levels [levels $flat]
    set leaking {}
    set unresolved {}
    foreach device $flat {
        set state [state $device $levels]
        if {$state eq "on"} {
            continue
        }
        set name [dict get $device name]
        if {$state eq "unknown"} {
            lappend unresolved [list $name "gate [dict get $device g] at no level"]
            continue
        }
        set open {}
        foreach key {d s} {
            if {![dict exists $levels [dict get $device $key]]} {
                lappend open [dict get $device $key]
            }
        }
        if {[llength $open]} {
            lappend unresolved [list $name "off, [join $open { and }] at no level"]
            continue
        }
        if {[dict get $levels [dict get $device d]] == [dict get $levels [dict get $device s]]} {
            continue
        }
        lassign [geometry $device] geometry width
        lappend leaking [dict create name $name geometry $geometry \
            scale [expr {double([dict get $device w]) / $width}] w [dict get $device w] l [dict get $device l]]
    }
    return [dict create leaking $leaking unresolved $unresolved levels $levels]
}

# Return the leakage of each leaking device at a corner and temperature
proc riot::leakage::currents {analysis corner temperature} {
    set currents {}
    foreach device [dict get $analysis leaking] {
        set ioff [riot::devices::figure [dict get $device geometry] $corner $temperature ioff_1v2]
        lappend currents [dict get $device name] [expr {[dict get $device scale] * $ioff}]
    }
    return $currents
}

proc riot::leakage::total {analysis corner temperature} {
    set sum 0.0
    foreach {name current} [currents $analysis $corner $temperature] {
        set sum [expr {$sum + $current}]
    }
    return $sum
}

# Return the largest leaking devices, largest first, ties by name
proc riot::leakage::largest {analysis corner temperature count} {
    set pairs {}
    foreach {name current} [currents $analysis $corner $temperature] {
        lappend pairs [list $name $current]
    }
    set pairs [lsort -index 0 $pairs]
    set pairs [lsort -real -decreasing -index 1 $pairs]
    return [lrange $pairs 0 [expr {$count - 1}]]
}

# Place a tt 27 C sum against the specification row and the design target
proc riot::leakage::verdict {sum} {
    variable row
    variable target
    if {$sum > $row} {
        return "over the row"
    }
    if {$sum > $target} {
        return "within the row, over the target"
    }
    return "within the target"
}

# Write the power-down report of the top cell
proc riot::leakage::report {spec specName devices cells} {
    variable shown
    variable row
    variable target
    set analysis [analyse $devices $cells]
    set sum [total $analysis tt 27]
    set lines [list [riot::views::stamp # $specName] "# Oscillator pair leakage with EN low, from the device table's ioff_1v2 (|Vds| 1.2 V, Vgs 0)" "# A lower bound: a gate on a node that only leakage holds is taken at Vgs 0" ""]
    lappend lines [format "%-14s %.1f nA at tt and 27 C, row %.0f nA, target %.0f nA (%s)" power_down [expr {1e9 * $sum}] [expr {1e9 * $row}] [expr {1e9 * $target}] [verdict $sum]]
    lappend lines [format "%-14s %d off between two levels" leaking [llength [dict get $analysis leaking]]]
    lappend lines [format "%-14s %d not summed (a terminal at no level)" unresolved [llength [dict get $analysis unresolved]]]

    # List the sum at each corner and temperature
    set temperatures [dict get $spec temperatures]
    lappend lines "" "# corner, then nA at [join $temperatures { C, }] C"
    foreach corner [dict get $spec corners] {
        set line [format %-4s $corner]
        foreach temperature $temperatures {
            append line [format " %10.1f" [expr {1e9 * [total $analysis $corner $temperature]}]]
        }
        lappend lines $line
    }

    # Name the largest contributors with the geometry each was scaled from
    set named {}
    foreach device [dict get $analysis leaking] {
        dict set named [dict get $device name] $device
    }
    lappend lines "" "# largest at tt and 27 C: device, nA, W/L (um), table geometry and width scale"
    foreach pair [largest $analysis tt 27 $shown] {
        lassign $pair name current
        set device [dict get $named $name]
        lappend lines [format "%-12s %7.3f  %-10s %s x%.3g" $name [expr {1e9 * $current}] \
            [dict get $device w]/[dict get $device l] [dict get $device geometry] [dict get $device scale]]
    }
    if {[llength [dict get $analysis unresolved]]} {
        lappend lines "" "# not summed"
        foreach pair [dict get $analysis unresolved] {
            lappend lines [format "%-12s %s" {*}$pair]
        }
    }
    return [join $lines \n]\n
}
