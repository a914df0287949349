# Bench figures
namespace eval riot::measure {}

# Space sweep currents evenly in log(I), both ends included
proc riot::measure::grid {low high {count 9}} {
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        lappend currents [expr {$low * pow($high / $low, double($index) / ($count - 1))}]
    }
    return $currents
}

# Read the sweep points a bench printed, refusing anything garbled
proc riot::measure::sweep_points {text count} {
    set points {}
    foreach line [split $text \n] {
        if {![string match "sweep_point*" [string trim $line]]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            return -code error "sweep: cannot read '$line'"
        }
        lassign $words - current frequency
        if {![string is double -strict $current] || ![string is double -strict $frequency]} {
            return -code error "sweep: '$line' holds no current and frequency"
        }
        if {!($current > 0) || !($frequency > 0) || $frequency == Inf} {
            return -code error "sweep: '$line' holds a current or frequency that is not a positive number"
        }
        lappend points [list $current $frequency]
    }
    if {[llength $points] != $count} {
        return -code error "sweep: found [llength $points] points, expected $count"
    }
    return $points
}

# Fit f = a + b I minimising the squared relative deviations (f - fit) / f
proc riot::measure::fit {points} {
    set s0 0.0
    set s1 0.0
    set s2 0.0
    set t0 0.0
    set t1 0.0
    foreach point $points {
        lassign $point current frequency
        set weight [expr {1.0 / ($frequency * $frequency)}]
        set s0 [expr {$s0 + $weight}]
        set s1 [expr {$s1 + $weight * $current}]
        set s2 [expr {$s2 + $weight * $current * $current}]
        set t0 [expr {$t0 + $weight * $frequency}]
        set t1 [expr {$t1 + $weight * $current * $frequency}]
    }
    set determinant [expr {$s0 * $s2 - $s1 * $s1}]
    if {$determinant <= 0.0} {
        return -code error "sweep: the points do not span a range of currents"
    }
    set slope [expr {($s0 * $t1 - $s1 * $t0) / $determinant}]
    set offset [expr {($t0 - $slope * $s1) / $s0}]
    return [list $offset $slope]
}

# Return the largest deviation from the fitted line, in percent of the line
proc riot::measure::linearity {points} {
    lassign [fit $points] offset slope
    set worst 0.0
    foreach point $points {
        lassign $point current frequency
        set line [expr {$offset + $slope * $current}]
        set worst [expr {max($worst, abs($frequency - $line) / $line)}]
    }
    return [expr {100.0 * $worst}]
}

# Return the worst deviation of the predictions from the simulation, in percent
proc riot::measure::prediction_error {points predicted} {
    if {[llength $predicted] != 2 * [llength $points]} {
        return -code error "prediction: [expr {[llength $predicted] / 2}] predicted points for [llength $points] simulated"
    }
    set worst 0.0
    foreach point $points {current expected} $predicted {
        lassign $point simulated frequency
        if {abs($simulated - $current) > 1e-6 * $current} {
            return -code error "prediction: predicted at $current A, simulated at $simulated A"
        }
        set worst [expr {max($worst, abs($expected - $frequency) / $frequency)}]
    }
    return [expr {100.0 * $worst}]
}

# Find the predictions for one supply, corner and temperature
proc riot::measure::predictions {table vdd corner temperature} {
    foreach supply [dict keys $table] {
        if {abs($supply - $vdd) > 1e-6 || ![dict exists $table $supply $corner]} continue
        foreach key [dict keys [dict get $table $supply $corner]] {
            if {abs($key - $temperature) < 1e-6} {
                return [dict get $table $supply $corner $key]
            }
        }
    }
    return -code error "prediction: none at $vdd V, $corner and $temperature C"
}

# Read the one line a bench prints under a tag, refusing anything garbled
proc riot::measure::tagged_line {text tag count {who clock}} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        if {$found ne ""} {
            return -code error "$who: '$tag' is printed twice"
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $count} {
            return -code error "$who: cannot read '[string trim $line]'"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                return -code error "$who: '[string trim $line]' holds '$value', not a number"
            }
        }
        set found $values
    }
    if {$found eq ""} {
        return -code error "$who: no '$tag' line; the run did not reach its measured edges"
    }
    return $found
}

# Work out the clock frequency from a bench's output
#
# The bench prints the first and last measured rising edges and the times at
# which the last measured period passed 90% and 10% of the supply. Both swing
# times must fall inside the window, so a ring that stalls or only wobbles
# around mid-supply has no frequency.
proc riot::measure::clock_frequency {text} {
    return [output_frequency $text clock]
}

# Find the clock prediction for one supply, corner, passive corner and temperature
proc riot::measure::clock_prediction {table vdd corner passive temperature} {
    foreach supply [dict keys $table] {
        if {abs($supply - $vdd) > 1e-6 || ![dict exists $table $supply $corner $passive]} continue
        foreach key [dict keys [dict get $table $supply $corner $passive]] {
            if {abs($key - $temperature) < 1e-6} {
                return [dict get $table $supply $corner $passive $key]
            }
        }
    }
    return -code error "clock: no prediction at $vdd V, $corner with $passive passives and $temperature C"
}

# Return the deviation of a prediction from the simulated frequency, in percent
proc riot::measure::clock_error {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            return -code error "clock: '$value' is not a positive frequency"
        }
    }
    return [expr {100.0 * abs($predicted - $simulated) / $simulated}]
}

# Read the log of a signoff bench run, for a post step
#
# Every name must be set in the environment, as signoff sets them for a
# post step; the log is run.log in SIGNOFF_DIR.
proc riot::measure::run_log {names} {
    global env
    foreach name [concat SIGNOFF_DIR $names] {
        if {![info exists env($name)]} {
            return -code error "$name is not set; run this from signoff's post step"
        }
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    if {[catch {open $log} channel]} {
        return -code error "cannot read $log"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Work out the frequency of one output from the edges and swing a bench printed
#
# Both swing crossings of the last measured period must fall inside the
# window, so an output that stalls or only wobbles has no frequency.
proc riot::measure::output_frequency {text tag} {
    lassign [tagged_line $text ${tag}_edges 3 $tag] periods first last
    lassign [tagged_line $text ${tag}_swing 2 $tag] top bottom
    if {$periods != round($periods) || $periods < 1} {
        return -code error "$tag: $periods measured periods is not a positive count"
    }
    if {!($first > 0) || !($last > $first)} {
        return -code error "$tag: the last edge at $last s does not follow the first at $first s"
    }
    foreach {name time} [list 90% $top 10% $bottom] {
        if {!($time > $first) || !($time < $last)} {
            return -code error "$tag: the last period's $name crossing at $time s lies outside $first to $last s"
        }
    }
    return [expr {$periods / ($last - $first)}]
}

# Return the CCO frequency over the clock frequency from a pair bench's output
proc riot::measure::cco_over_clock {text} {
    set clock [output_frequency $text clock]
    set cco [output_frequency $text cco]
    return [expr {$cco / $clock}]
}

# Return the average supply current over the measured clock periods, in A
#
# The bench integrates the VDD source's current, which SPICE counts into
# the source, so a block that draws current gives a negative charge. The CCO
# must have toggled inside the window, or the figure would be that of a
# stalled block.
proc riot::measure::active_current {text} {
    riot::measure::output_frequency $text clock
    lassign [tagged_line $text clock_edges 3 supply] periods first last
    lassign [tagged_line $text supply_charge 2 supply] charge toggle
    if {!($toggle > $first) || !($toggle < $last)} {
        return -code error "supply: the CCO output did not rise between $first and $last s"
    }
    set current [expr {-$charge / ($last - $first)}]
    if {!($current > 0)} {
        return -code error "supply: the block returns [format %.4g [expr {-$current}]] A to VDD while enabled"
    }
    return $current
}

# Return the supply current with EN low, in A, and the voltage of IIN then
proc riot::measure::power_down_current {text} {
    lassign [tagged_line $text supply_off 2 supply] current iin
    if {!($current > 0)} {
        return -code error "supply: the block returns [format %.4g [expr {-$current}]] A to VDD with EN low"
    }
    return [list $current $iin]
}

# Return the sink current and the voltage of IIN at the second operating point with EN low
proc riot::measure::clamp_voltage {text} {
    lassign [tagged_line $text supply_off_high 2 supply] sink iin
    if {!($sink > 0)} {
        return -code error "supply: the second power-down point sinks [format %.4g $sink] A"
    }
    return [list $sink $iin]
}

