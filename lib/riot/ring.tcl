# Ring clock sizing
namespace eval riot::ring {
    # The wiring load is what the first extracted ring carried on each stage
    # output, about 50 fF to the rails and 20 to 30 fF to each neighbour,
    # which moves the opposite way.
    variable settings {
        stages          5
        most_stages     7
        starve_width    0.42
        starve_length   20
        switch          {0.84 1}
        enable          {1 0.5}
        side_step       0.5
        sides           {8 40}
        device_load     10e-15
        wire_load       100e-15
        leakage_share   0.1
        drive_supplies  {1v1 1.1 1v2 1.2 1v3 1.3}
    }
}

proc riot::ring::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Name the table geometries of the ring
proc riot::ring::starve_geometry {polarity} {
    return [riot::cco::geometry starve_$polarity [setting starve_width] [setting starve_length]]
}

proc riot::ring::switch_geometry {polarity} {
    lassign [setting switch] width length
    return [riot::cco::geometry [expr {$polarity eq "n" ? "ring_n" : "cut_p"}] $width $length]
}

proc riot::ring::enable_geometry {} {
    lassign [setting enable] width length
    return [riot::cco::geometry enable_p $width $length]
}

# Interpolate a full-drive figure of a starving device at a supply
proc riot::ring::drive {geometry corner temperature figure vdd} {
    set supplies [setting drive_supplies]
    set labels [dict keys $supplies]
    set values [dict values $supplies]
    if {$vdd < [lindex $values 0] - 1e-9 || $vdd > [lindex $values end] + 1e-9} {
        return -code error -errorcode {RIOT SPEC vdd} \
            "vdd: the device table holds the starving current from [lindex $values 0] to [lindex $values end] V only, not at $vdd V"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] label_low [lrange $labels 0 end-1] label_high [lrange $labels 1 end] {
        if {$vdd <= $high + 1e-9} break
    }
    set at_low [riot::devices::figure $geometry $corner $temperature ${figure}_$label_low]
    set at_high [riot::devices::figure $geometry $corner $temperature ${figure}_$label_high]
    return [expr {$at_low + ($at_high - $at_low) * ($vdd - $low) / ($high - $low)}]
}

# Return a starving device's full-drive figure, scaled from the table to the drawn width
proc riot::ring::starve_current {polarity sizes corner temperature {vdd 1.2} {figure id_on}} {
    set geometry [starve_geometry $polarity]
    set scale [expr {[dict get $sizes starve_width] / [lindex [riot::devices::size $geometry] 0]}]
    return [expr {$scale * [drive $geometry $corner $temperature $figure $vdd]}]
}

# Return the load on one stage output
proc riot::ring::load {sizes passive temperature} {
    set side [dict get $sizes load_side]
    set mim [expr {[riot::cco::mim_density $passive $temperature] * $side * $side}]
    return [expr {$mim + [setting device_load] + [setting wire_load]}]
}

# Return the time a stage takes to move its output by half the supply
#
# The pulling switch follows its input ramp, so the current first grows at
# the starving device's full-drive conductance times the input slope and then
# holds at the starving current. Both parts add to tp = C dV / I.
proc riot::ring::edge {charge current conductance slope} {
    set knee [expr {$current * $current / (2.0 * $conductance * $slope)}]
    if {$charge >= $knee} {
        return [expr {$charge / $current + $current / (2.0 * $conductance * $slope)}]
    }
    return [expr {sqrt(2.0 * $charge / ($conductance * $slope))}]
}

# Return both stage delays at one corner, temperature and supply
proc riot::ring::delays {sizes corner temperature vdd {passive ""}} {
    if {$passive eq ""} {
        set passive $corner
    }
    set capacitance [load $sizes $passive $temperature]
    set charge [expr {0.5 * $capacitance * $vdd}]
    set pull_down [starve_current n $sizes $corner $temperature $vdd]
    set pull_up [starve_current p $sizes $corner $temperature $vdd]
    set down_conductance [starve_current n $sizes $corner $temperature $vdd g_on]
    set up_conductance [starve_current p $sizes $corner $temperature $vdd g_on]
    set falling [edge $charge $pull_down $down_conductance [expr {$pull_up / $capacitance}]]
    set rising [edge $charge $pull_up $up_conductance [expr {$pull_down / $capacitance}]]
    return [list $falling $rising]
}

# Predict the clock frequency: f = 1 / (N (tpHL + tpLH))
proc riot::ring::predict {sizes corner temperature vdd {passive ""}} {
    lassign [delays $sizes $corner $temperature $vdd $passive] falling rising
    return [expr {1.0 / ([dict get $sizes stages] * ($falling + $rising))}]
}

# Return the supplies the clock must serve
proc riot::ring::supplies {spec} {
    return [riot::cco::supplies $spec]
}

# Return the slowest prediction over some supplies, every corner, passive corner and temperature
proc riot::ring::slowest {sizes spec supplies} {
    set slowest Inf
    foreach vdd $supplies {
        foreach corner [dict get $spec corners] {
            foreach passive {tt ss ff} {
                foreach temperature [dict get $spec temperatures] {
                    set slowest [expr {min($slowest, [predict $sizes $corner $temperature $vdd $passive])}]
                }
            }
        }
    }
    return $slowest
}

# Return the slowest and fastest prediction at the spec's supply
proc riot::ring::extremes {sizes spec} {
    set slowest Inf
    set fastest 0.0
    foreach corner [dict get $spec corners] {
        foreach temperature [dict get $spec temperatures] {
            set frequency [predict $sizes $corner $temperature [dict get $spec vdd]]
            set slowest [expr {min($slowest, $frequency)}]
            set fastest [expr {max($fastest, $frequency)}]
        }
    }
    return [list $slowest $fastest]
}

# List the devices that are off while a starving current pulls their node
#
# While a stage pulls down, its PMOS switch and, in the first stage, the
# enable pull-up are off across the full supply. While it pulls up, its NMOS
# switch is. Each entry names the geometry and the side it fights.
proc riot::ring::off_devices {} {
    return [list [switch_geometry p] down [enable_geometry] down [switch_geometry n] up]
}

# Return the worst ratio of an off device's leakage to the starving current it fights
proc riot::ring::leakage {sizes spec {devices ""}} {
    if {$devices eq ""} {
        set devices [off_devices]
    }
    set worst {0.0 {}}
    foreach corner [dict get $spec corners] {
        foreach temperature [dict get $spec temperatures] {
            set current(down) [expr {[starve_current n $sizes $corner $temperature]}]
            set current(up) [expr {[starve_current p $sizes $corner $temperature]}]
            foreach {device side} $devices {
                set ratio [expr {[riot::devices::figure $device $corner $temperature ioff_1v2] / $current($side)}]
                if {$ratio > [lindex $worst 0]} {
                    set worst [list $ratio "$device at $corner and $temperature C"]
                }
            }
        }
    }
    return $worst
}

# Size the ring clock from the spec
proc riot::ring::size {spec} {
    set stages [setting stages]
    if {$stages % 2 == 0 || $stages < 3 || $stages > [setting most_stages]} {
        return -code error "ring: $stages stages; the ring needs an odd count from 3 to [setting most_stages]"
    }
    set sizes [dict create stages $stages starve_width [setting starve_width] starve_length [setting starve_length]]

    # Check that the table covers the supply range
    foreach supply [supplies $spec] {
        drive [starve_geometry n] tt 27 id_on $supply
    }

    # Refuse devices whose leakage would hold a node against the starving current
    lassign [leakage $sizes $spec] share where
    if {$share > [setting leakage_share]} {
        return -code error -errorcode {RIOT SPEC corners} \
            "corners: [format %.0f [expr {100 * $share}]]% of the starving current leaks through $where"
    }
    dict set sizes leakage $share
    dict set sizes leakage_at $where

    # Pick the load that centres the slowest and fastest corner on the window
    lassign [dict get $spec clock] low high
    set centre [expr {sqrt($low * $high)}]
    lassign [setting sides] smallest largest
    set step [setting side_step]
    set best {}
    for {set side $smallest} {$side <= $largest + 1e-9} {set side [expr {$side + $step}]} {
        set trial [dict replace $sizes load_side $side]
        lassign [extremes $trial $spec] slowest fastest
        set miss [expr {abs(log(sqrt($slowest * $fastest) / $centre))}]
        if {$best eq "" || $miss < [lindex $best 0] - 1e-12} {
            set best [list $miss $side $slowest $fastest]
        }
    }
    lassign $best miss side slowest fastest
    if {$slowest < $low || $fastest > $high} {
        return -code error -errorcode {RIOT SPEC clock} \
            "clock: the ring spans [format %.1f [expr {$slowest / 1e3}]] to [format %.1f [expr {$fastest / 1e3}]] kHz over the corners, wider than [format %g [expr {$low / 1e3}]] to [format %g [expr {$high / 1e3}]] kHz"
    }
    return [dict replace $sizes load_side $side slowest $slowest fastest $fastest]
}

# Build the ring's device list from its sizes
#
# Every starving device takes its width from one value, so the drawn ring
# and its netlist change together.
proc riot::ring::devices {sizes} {
    set devices {}
    set starve [dict get $sizes starve_width]
    set length [dict get $sizes starve_length]
    lassign [setting switch] switch_width switch_length
    lassign [setting enable] enable_width enable_length
    set side [dict get $sizes load_side]
    set stages [dict get $sizes stages]

    for {set stage 1} {$stage <= $stages} {incr stage} {
        set input [expr {$stage == 1 ? "CLK" : "S[expr {$stage - 1}]"}]
        set output [expr {$stage == $stages ? "CLK" : "S$stage"}]
        set group "stage $stage"

        # Starve the stage at both rails, gates at the rails
        riot::netlist::transistor devices SP$stage pfet_lvt PS$stage VSS VDD VDD $starve $length $group
        riot::netlist::transistor devices SN$stage nfet_lvt NS$stage VDD VSS VSS $starve $length $group

        # Switch the output; the first stage is a NAND with EN
        riot::netlist::transistor devices TP$stage pfet_lvt $output $input PS$stage VDD $switch_width $switch_length $group
        if {$stage == 1} {
            riot::netlist::transistor devices KP pfet $output EN PS$stage VDD $enable_width $enable_length $group
            riot::netlist::transistor devices TN$stage nfet_lvt $output $input NK VSS $switch_width $switch_length $group
            riot::netlist::transistor devices KN nfet_lvt NK EN NS$stage VSS $switch_width $switch_length $group
        } else {
            riot::netlist::transistor devices TN$stage nfet_lvt $output $input NS$stage VSS $switch_width $switch_length $group
        }
        riot::netlist::capacitor devices C$stage $output VSS $side $side $group
    }
    return $devices
}
