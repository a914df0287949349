# Generated view tests
package require tcltest
namespace import ::tcltest::test

namespace eval views_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch /tmp/riot-tests-[pid]-views
    variable specName sky130_1v2.tcl
    variable runs {}
}

# Run the sizer from a working folder and keep its exit status and messages
proc views_test::run {folder spec output} {
    variable root
    set here [pwd]
    cd $folder
    set code [catch {
        exec [info nameofexecutable] [file join $root bin riot-sizer] $spec -o $output 2>@1
    } message]
    cd $here
    return [list $code $message]
}

proc views_test::read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc views_test::view {name} {
    variable scratch
    return [read_file [file join $scratch first $name]]
}

proc views_test::names {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder *]]
}

# Split the cco subcircuit into its ports and one dict per instance
proc views_test::parse_subcircuit {text} {
    set ports {}
    set instances {}
    set group ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set ports [lrange $words 2 end]
            }
            "\\*" {
                set group [lindex $words 1]
            }
            X* {
                set parameters [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                lappend instances [dict create name [lindex $words 0] model $model nodes $nodes \
                    group $group parameters $parameters]
            }
        }
    }
    return [list $ports $instances]
}

proc views_test::transistors {instances} {
    return [lmap instance $instances {
        expr {[string match *fet* [dict get $instance model]] ? $instance : [continue]}
    }]
}

proc views_test::is_lvt {instance} {
    return [string match *fet_01v8_lvt [dict get $instance model]]
}

# Build the views twice: from the project root with a relative spec, and from scratch with an absolute one
file delete -force $views_test::scratch
file mkdir $views_test::scratch
puts "views.test: two runs of the default spec into $views_test::scratch"
lappend views_test::runs [views_test::run $views_test::root [file join specs $views_test::specName] \
    [file join $views_test::scratch first]]
lappend views_test::runs [views_test::run $views_test::scratch [file join $views_test::root specs $views_test::specName] \
    [file join $views_test::scratch second]]
lassign [views_test::parse_subcircuit [views_test::view cco.spice]] views_test::ports views_test::instances

test views-runs {both runs of the sizer succeed} -body {
    lmap run $views_test::runs {lindex $run 0}
} -result {0 0}

test views-identical {two runs give the same files, byte for byte} -body {
    set first [file join $views_test::scratch first]
    set second [file join $views_test::scratch second]
    set names [views_test::names $first]
    set different {}
    foreach name $names {
        if {![file exists [file join $second $name]] ||
            [views_test::read_file [file join $first $name]] ne [views_test::read_file [file join $second $name]]} {
            lappend different $name
        }
    }
    list [expr {[llength $names] > 0}] [expr {$names eq [views_test::names $second]}] $different
} -result {1 1 {}}

test views-no-machine-details {no view holds a path, the host name or a date} -body {
    set year [clock format [clock seconds] -format %Y]
    set paths [list $views_test::root $views_test::scratch [pwd] /tmp/ /work/ /home/]
    if {[info exists ::env(HOME)] && [string length $::env(HOME)] > 1} {
        lappend paths $::env(HOME)/
    }
    set host [info hostname]
    set months {Jan|Feb|Mar|Apr|May|Jun|Jul|Aug|Sep|Oct|Nov|Dec}
    set found {}
    foreach name [views_test::names [file join $views_test::scratch first]] {
        set text [views_test::view $name]
        foreach path $paths {
            if {[string first $path $text] >= 0} {
                lappend found "$name: path $path"
            }
        }
        if {[regexp "\\m[string map {. \\.} $host]\\M" $text]} {
            lappend found "$name: host name $host"
        }
        foreach {label pattern} [list date {\m\d{4}-\d\d-\d\d\M} time {\m\d\d:\d\d:\d\d\M} \
                month "\\m($months)\\M \\d" year "\\m$year\\M"] {
            if {[regexp -- $pattern $text match]} {
                lappend found "$name: $label '$match'"
            }
        }
    }
    set found
} -result {}

test views-stamp {each view names the command that made it, on line 2 of a SPICE deck and line 1 elsewhere} -body {
    set missing {}
    foreach name [views_test::names [file join $views_test::scratch first]] {
        set lines [split [views_test::view $name] \n]
        set line [lindex $lines [expr {[file extension $name] eq ".sp" ? 1 : 0}]]
        if {![string match "*tclsh bin/riot-sizer specs/$views_test::specName (make views)*" $line]} {
            lappend missing "$name: '$line'"
        }
    }
    set missing
} -result {}

test views-deck-title {each SPICE deck starts with a title comment naming its bench} -body {
    lmap name [views_test::names [file join $views_test::scratch first]] {
        if {[file extension $name] ne ".sp"} continue
        string match "\\* [file rootname $name]: *" [lindex [split [views_test::view $name] \n] 0]
    }
} -result {1 1 1 1 1 1 1 1 1}

test views-ports {the cco subcircuit has the ports VDD VSS EN IIN OUT in that order} -body {
    set views_test::ports
} -result {VDD VSS EN IIN OUT}

test views-cascode {the device between IIN and the diode PMOS is the nfet_03v3_nvt native} -body {
    set transistors [views_test::transistors $views_test::instances]
    set cascodes [lmap device $transistors {
        expr {[lindex [dict get $device nodes] 2] eq "IIN" ? $device : [continue]}
    }]
    set diodes [lmap device $transistors {
        lassign [dict get $device nodes] drain gate
        expr {[string match *pfet* [dict get $device model]] && $drain eq $gate ? $drain : [continue]}
    }]
    list [llength $cascodes] [dict get [lindex $cascodes 0] model] \
        [expr {[lindex [dict get [lindex $cascodes 0] nodes] 0] in $diodes}]
} -result {1 sky130_fd_pr__nfet_03v3_nvt 1}

test views-cascode-damping {the cascode gate hangs from the replica through a resistor, with a resistor and MIM capacitor to VSS} -body {
    set gates {}
    foreach device [views_test::transistors $views_test::instances] {
        lassign [dict get $device nodes] drain gate source
        if {$source eq "IIN" || ($source eq "VT" && [string match *nvt [dict get $device model]])} {
            lappend gates $gate
        }
    }
    lassign $gates cascode replica

    # Follow the resistors, nfets held on by VDD, from the replica gate
    set resistors [lmap device $views_test::instances {
        expr {[dict get $device group] eq "replica" && [lindex [dict get $device nodes] 1] eq "VDD" ? [dict get $device nodes] : [continue]}
    }]
    set joined [lmap nodes $resistors {list [lindex $nodes 0] [lindex $nodes 2]}]
    set far [lindex [lsearch -inline -index 0 $joined $cascode] 1]
    set capacitor [lmap device $views_test::instances {
        expr {[dict get $device group] eq "replica" && [string match *cap_mim* [dict get $device model]] ? [dict get $device nodes] : [continue]}
    }]
    list [expr {$cascode ne $replica}] [expr {[list $replica $cascode] in $joined}] [expr {$far ne ""}] \
        [expr {[list $far VSS] in $capacitor}]
} -result {1 1 1 1}

# Find the node that senses a capacitor: its top plate, or the far side of
# a series native whose gate is held at VDD
proc views_test::sense_node {instances top} {
    foreach device $instances {
        if {![string match *nfet_03v3_nvt [dict get $device model]]} continue
        lassign [dict get $device nodes] drain gate source
        if {$gate ne "VDD"} continue
        if {$source eq $top} {
            return $drain
        }
        if {$drain eq $top} {
            return $source
        }
    }
    return $top
}

test views-timing-capacitors {both timing capacitors are cap_mim_m3_1 and each drives a threshold inverter, directly or through a series native} -body {
    set capacitors [lmap device $views_test::instances {
        expr {[dict get $device group] eq "timing" && ![string match *fet* [dict get $device model]] ? $device : [continue]}
    }]
    set gates [lmap device [views_test::transistors $views_test::instances] {
        expr {[views_test::is_lvt $device] ? [lindex [dict get $device nodes] 1] : [continue]}
    }]
    list [llength $capacitors] [lsort -unique [lmap device $capacitors {dict get $device model}]] \
        [lmap device $capacitors {expr {[views_test::sense_node $views_test::instances [lindex [dict get $device nodes] 0]] in $gates}}] \
        [lmap device $capacitors {lindex [dict get $device nodes] 1}]
} -result {2 sky130_fd_pr__cap_mim_m3_1 {1 1} {VSS VSS}}

test views-threshold-inputs {the threshold stages start at the timing capacitors and drive each other} -body {
    set tops [lmap device $views_test::instances {
        expr {[dict get $device group] eq "timing" && [string match *cap_mim* [dict get $device model]] ? [views_test::sense_node $views_test::instances [lindex [dict get $device nodes] 0]] : [continue]}
    }]
    set devices [lmap device $views_test::instances {
        expr {[dict get $device group] eq "threshold" ? $device : [continue]}
    }]
    set outputs [lmap device $devices {lindex [dict get $device nodes] 0}]

    # Take each gate from a capacitor or from an earlier stage, and start a chain on each capacitor
    set stray [lmap device $devices {
        set gate [lindex [dict get $device nodes] 1]
        expr {$gate in $tops || $gate in $outputs ? [continue] : [dict get $device name]}
    }]
    set gates [lmap device $devices {lindex [dict get $device nodes] 1}]
    list [expr {[llength $devices] >= 4}] $stray [lmap top $tops {expr {$top in $gates}}] \
        [lsort -unique [lmap device $devices {views_test::is_lvt $device}]]
} -result {1 {} {1 1} 1}

test views-lvt-placement {short lvt devices sit only in the threshold inverters and the latch} -body {
    set misplaced {}
    foreach device [views_test::transistors $views_test::instances] {
        if {[views_test::is_lvt $device] && [dict get $device group] ni {threshold latch}
            && [dict get $device parameters l] < 1.0} {
            lappend misplaced "[dict get $device name] ([dict get $device group]) L=[dict get $device parameters l]"
        }
    }
    set misplaced
} -result {}

test views-lvt-length {every lvt device is at least 0.35 um long} -body {
    set short {}
    foreach device [views_test::transistors $views_test::instances] {
        if {[views_test::is_lvt $device] && [dict get $device parameters l] < 0.35} {
            lappend short "[dict get $device name] L=[dict get $device parameters l]"
        }
    }
    list [llength [lmap device $views_test::instances {expr {[views_test::is_lvt $device] ? 1 : [continue]}}]] $short
} -match glob -result {[1-9]* {}}

lassign [views_test::parse_subcircuit [views_test::view ring_clock.spice]] views_test::ring_ports views_test::ring_instances

test views-ring-ports {the ring_clock subcircuit has the ports VDD VSS EN CLK in that order} -body {
    set views_test::ring_ports
} -result {VDD VSS EN CLK}

test views-ring-lvt-length {every lvt device of the ring is at least 1 um long} -body {
    set short {}
    foreach device [views_test::transistors $views_test::ring_instances] {
        if {[views_test::is_lvt $device] && [dict get $device parameters l] < 1.0} {
            lappend short "[dict get $device name] L=[dict get $device parameters l]"
        }
    }
    set short
} -result {}

test views-ring-starving {every device gated from a rail is a starving device of one width, at both rails of each stage} -body {
    set widths {}
    set count 0
    foreach device [views_test::transistors $views_test::ring_instances] {
        if {[lindex [dict get $device nodes] 1] in {VDD VSS}} {
            incr count
            lappend widths [dict get $device parameters w]
        }
    }
    list $count [lsort -unique $widths]
} -result {10 0.42}

test views-ring-loads {each of the odd count of stage outputs carries one cap_mim_m3_1 to VSS} -body {
    set outputs {}
    foreach device $views_test::ring_instances {
        if {[string match *cap_mim_m3_1 [dict get $device model]]} {
            lassign [dict get $device nodes] top bottom
            lappend outputs $top:$bottom
        }
    }
    list [llength $outputs] [expr {[llength $outputs] % 2}] [lsort $outputs]
} -result {5 1 {CLK:VSS S1:VSS S2:VSS S3:VSS S4:VSS}}

test views-no-multiplier {no SPICE view uses an m= multiplier} -body {
    set found {}
    foreach name [views_test::names [file join $views_test::scratch first]] {
        if {[file extension $name] ni {.spice .sp}} continue
        foreach line [split [views_test::view $name] \n] {
            if {[regexp -nocase {\mm\s*=} $line]} {
                lappend found "$name: $line"
            }
        }
    }
    set found
} -result {}

# Split the sweep deck into one list of control lines per point
proc views_test::sweep_points {} {
    set points {}
    set point {}
    foreach line [split [view cco_sweep.sp] \n] {
        if {[string match alterparam* $line]} {
            if {[llength $point]} {
                lappend points $point
            }
            set point [list $line]
        } elseif {[llength $point] && $line ne ".endc"} {
            lappend point $line
        } elseif {$line eq ".endc" && [llength $point]} {
            lappend points $point
            set point {}
        }
    }
    return $points
}

test views-sweep-currents {the sweep has 9 points spaced evenly in log(I) from 200 nA to 5 uA} -body {
    set currents {}
    foreach line [split [views_test::view cco_sweep.sp] \n] {
        if {[regexp {^alterparam\s+iin\s*=\s*(\S+)$} $line -> value]} {
            lappend currents $value
        }
    }
    set step [expr {pow(25.0, 1.0 / 8.0)}]
    set uneven {}
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set ratio [expr {[lindex $currents $index] / [lindex $currents $index-1]}]
        if {abs($ratio / $step - 1.0) > 1e-5} {
            lappend uneven "point $index: ratio $ratio"
        }
    }
    list [llength $currents] [expr {abs([lindex $currents 0] / 200e-9 - 1.0) < 1e-6}] \
        [expr {abs([lindex $currents end] / 5e-6 - 1.0) < 1e-6}] $uneven
} -result {9 1 1 {}}

test views-sweep-counts {every sweep point settles and measures the same number of periods} -body {
    set shapes {}
    foreach point [views_test::sweep_points] {
        set first ""
        set last ""
        set measured ""
        set delay ""
        set runs 0
        foreach line $point {
            regexp {edge_first when .* rise=(\d+) td=(\S+)} $line -> first delay
            regexp {edge_last when .* rise=(\d+)} $line -> last
            regexp {let freq = (\d+)/\(edge_last-edge_first\)} $line -> measured
            if {[string match "tran *" $line]} {
                incr runs
            }
        }
        lappend shapes [list $runs $first $last $measured $delay [expr {$last ne "" && $first ne "" && $last - $first == $measured}]]
    }
    list [llength $shapes] [llength [lsort -unique $shapes]] [lindex $shapes 0]
} -match glob -result {9 1 {1 [1-9] [1-9]* [1-9]* * 1}}

# Return the slowest predicted CCO period at one current over every supply, corner and temperature
proc views_test::cco_period {current} {
    set table [apply {{path} {source $path; return $cco_predict}} [file join $views_test::scratch first cco_predict.tcl]]
    set slowest Inf
    dict for {supply corners} $table {
        dict for {corner temperatures} $corners {
            dict for {temperature points} $temperatures {
                foreach {at frequency} $points {
                    if {abs($at / $current - 1.0) < 1e-5} {
                        set slowest [expr {min($slowest, $frequency)}]
                    }
                }
            }
        }
    }
    if {$slowest == Inf} {
        error "no CCO prediction at $current A"
    }
    return [expr {1.0 / $slowest}]
}

# Return the slowest predicted clock period over some supplies, every corner, passive corner and temperature
proc views_test::clock_period {supplies} {
    set table [apply {{path} {source $path; return $ring_predict}} [file join $views_test::scratch first ring_predict.tcl]]
    set slowest Inf
    dict for {supply corners} $table {
        if {[lsearch -real $supplies $supply] < 0} continue
        dict for {corner passives} $corners {
            dict for {passive temperatures} $passives {
                dict for {temperature frequency} $temperatures {
                    set slowest [expr {min($slowest, $frequency)}]
                }
            }
        }
    }
    if {$slowest == Inf} {
        error "no clock prediction at $supplies V"
    }
    return [expr {1.0 / $slowest}]
}

# List the edge measures of one run that its stop time cannot reach at the given periods
#
# Periods maps each measured node to its slowest predicted period. A measure
# counted from a fixed delay needs the delay plus its count of periods.
proc views_test::short_measures {lines periods} {
    set stop ""
    set short {}
    set measured 0
    foreach line $lines {
        if {[regexp {^tran\s+\S+\s+(\S+)$} $line -> value]} {
            set stop $value
        } elseif {[regexp {^meas tran (\w+) when v\((\w+)\)=\S+ rise=(\d+) td=([0-9.e+-]+)$} $line -> name node count delay]} {
            if {$stop eq ""} {
                error "$name is measured before the run"
            }
            incr measured
            set need [expr {$delay + $count * [dict get $periods $node]}]
            if {$stop < $need} {
                lappend short [format "%s needs %.4g s, the run stops at %.4g s" $name $need $stop]
            }
        }
    }
    if {$stop eq "" || !$measured} {
        error "no run with an edge measure"
    }
    return $short
}

# Return the control lines of a deck
proc views_test::control {name} {
    set text [view $name]
    set start [string first ".control\n" $text]
    set end [string first ".endc" $text]
    return [split [string range $text [expr {$start + 9}] [expr {$end - 1}]] \n]
}

test views-sweep-stop {every sweep point runs past its last measured edge at the slowest predicted frequency} -body {
    set short {}
    foreach point [views_test::sweep_points] {
        regexp {iin=(\S+)} [lindex $point 0] -> current
        lappend short {*}[views_test::short_measures $point [dict create out [views_test::cco_period $current]]]
    }
    set short
} -result {}

test views-sweep-stop-just-short {a sweep point that stops 0.1% before its last measured edge at the slowest prediction is caught} -body {
    set point [lindex [views_test::sweep_points] 0]
    regexp {iin=(\S+)} [lindex $point 0] -> current
    set period [views_test::cco_period $current]
    regexp {rise=(\d+) td=(\S+)} [lsearch -inline $point {meas tran edge_last *}] -> count delay
    set index [lsearch $point {tran *}]
    lset point $index "tran [lindex [lindex $point $index] 1] [expr {0.999 * ($delay + $count * $period)}]"
    llength [views_test::short_measures $point [dict create out $period]]
} -result 1

test views-clock-stop {the clock run passes its last measured edge at the slowest prediction over every supply} -body {
    views_test::short_measures [views_test::control clock.sp] [dict create clk [views_test::clock_period {1.1 1.2 1.3}]]
} -result {}

test views-pair-stop {the pair run passes its last clock and CCO edges at the slowest predictions over every supply} -body {
    views_test::short_measures [views_test::control pair.sp] \
        [dict create clk_out [views_test::clock_period {1.1 1.2 1.3}] cco_out [views_test::cco_period 2e-7]]
} -result {}

test views-supply-stop {the supply run passes its last clock edge at the slowest prediction at 1.2 V} -body {
    views_test::short_measures [views_test::control supply.sp] [dict create clk_out [views_test::clock_period 1.2]]
} -result {}

test views-stop-no-run {a control block without its tran line fails} -body {
    views_test::short_measures {{meas tran edge_last when v(out)=0.6 rise=7 td=1.5e-06}} {out 1e-6}
} -returnCodes error -result {edge_last is measured before the run}

test views-stop-no-measure {a run without an edge measure fails} -body {
    views_test::short_measures {{tran 1e-09 1e-05} {let freq = 1}} {out 1e-6}
} -returnCodes error -result {no run with an edge measure}

# List each operating point of a deck with the figures it prints and their expressions
proc views_test::operating_points {text} {
    set points {}
    set current ""
    set defined [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\.param\s+iin\s*=\s*(\S+)$} $line -> value]} {
            set current $value
        } elseif {$line eq ".control"} {
            set inside 1
        } elseif {$line eq ".endc"} {
            set inside 0
        } elseif {!$inside || $line eq "" || $line eq "reset"} {
            continue
        } elseif {[regexp {^alterparam\s+iin\s*=\s*(\S+)$} $line -> value]} {
            set current $value
        } elseif {$line eq "op"} {
            lappend points [list $current {}]
            set defined [dict create]
        } elseif {[regexp {^let\s+(\w+)\s*=\s*(.+)$} $line -> name expression]} {
            dict set defined $name [string map {" " ""} $expression]
        } elseif {[regexp {^echo\s+"(\w+) = \$&(\w+)"$} $line -> label name] && $label eq $name} {
            if {![dict exists $defined $name] || ![llength $points]} {
                error "$name is printed before it is computed"
            }
            lset points end 1 [concat [lindex $points end 1] [list $name [dict get $defined $name]]]
        } else {
            error "unexpected control line '$line'"
        }
    }
    return $points
}

set views_test::figures {iin_v v(iin) cascode_vds v(xdut.pg)-v(iin)}

test views-input-op {the input_op deck prints V(IIN) and the cascode Vds at 200 nA and at 5 uA} -body {
    set points [views_test::operating_points [views_test::view input_op.sp]]
    list [lmap point $points {format %.3g [lindex $point 0]}] \
        [lmap point $points {expr {[lindex $point 1] eq $views_test::figures}}]
} -result {{2e-07 5e-06} {1 1}}

test views-input-op-enable {the input_op deck holds EN at the supply from time zero} -body {
    regexp -line {^VEN en 0 \{vdd\}$} [views_test::view input_op.sp]
} -result 1

test views-input-op-missing {a deck that prints the cascode Vds at 200 nA only is told apart} -body {
    set text [views_test::view input_op.sp]
    set last [string last {echo "cascode_vds} $text]
    set text [string replace $text $last [expr {[string first \n $text $last]}] ""]
    set points [views_test::operating_points $text]
    lmap point $points {expr {[lindex $point 1] eq $views_test::figures}}
} -result {1 0}

test views-input-op-unset {a figure printed before it is computed fails} -body {
    views_test::operating_points [string map {{let iin_v = v(iin)} {let other = v(iin)}} [views_test::view input_op.sp]]
} -returnCodes error -result {iin_v is printed before it is computed}

test views-input-op-garbled {a garbled control line fails} -body {
    views_test::operating_points [string map {{echo "iin_v = $&iin_v"} {echo "iin_v $&iin_v"}} [views_test::view input_op.sp]]
} -returnCodes error -result {unexpected control line 'echo "iin_v $&iin_v"'}

test views-pair-layout {the top's layout script registers cco and ring_clock before its rows and writes the LEF after the GDS} -body {
    set lines [split [views_test::view osc_pair_layout.tcl] \n]
    set order [lmap pattern {{use_block cco } {use_block ring_clock } {layout::row ring } {layout::row oscillator } {layout::finish } {layout::write_lef .*osc_pair.lef}} {
        lsearch -regexp $lines $pattern
    }]
    list [expr {-1 ni $order}] [expr {$order eq [lsort -integer $order]}]
} -result {1 1}

test views-pair-enable {the enable buffer drives ENI, the enable of both oscillators} -body {
    lassign [views_test::parse_subcircuit [views_test::view osc_pair.spice]] ports instances
    set found {}
    foreach instance $instances {
        set nodes [dict get $instance nodes]
        switch [dict get $instance name] {
            XNEB - XPEB {lappend found [lindex $nodes 0]}
            XCCO - XRING {lappend found [lindex $nodes 2]}
        }
    }
    set found
} -result {ENI ENI ENI ENI}

source [file join $views_test::root lib riot sizer.tcl]

test views-pair-plan-missing {a top plan that leaves out a device of the netlist fails} -body {
    set devices [lrange [riot::pair::devices] 0 end-1]
    riot::views::pair_layout $devices $views_test::specName
} -returnCodes error -result {osc_pair layout: the row plan and the device list differ}

test views-pair-plan-extra {a top plan that misses a device added to the netlist fails} -body {
    set devices [riot::pair::devices]
    riot::netlist::transistor devices SPARE nfet VSS VSS VSS VSS 0.42 0.15
    riot::views::pair_layout $devices $views_test::specName
} -returnCodes error -result {osc_pair layout: the row plan and the device list differ}

file delete -force $views_test::scratch
::tcltest::cleanupTests
