# CCO settling after EN rises

source [file join [file dirname [file dirname [file normalize [info script]]]] char parse.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib riot measure.tcl]

namespace eval settle {
    variable supply 1.2
    variable enable_time 100e-9
    variable threshold 0.6
    variable band 0.02
    variable tail 4
    variable tail_band 0.005
    variable edges_needed 8
    variable periods 20
    variable steps_per_period 1200
}

# Look up the predicted frequency at one corner, temperature and current
proc settle::predicted {path corner temperature current} {
    variable supply
    set table [apply {{path} {source $path; return $cco_predict}} $path]
    if {[catch {riot::measure::predictions $table $supply $corner $temperature} points]} {
        error "$path has no prediction at $supply V, $corner $temperature C"
    }
    foreach {point frequency} $points {
        if {abs($point - $current) < 1e-3 * $current} {
            return $frequency
        }
    }
    error "$path has no prediction at [format %g $current] A"
}

# Return the stop time and the time step for a predicted frequency
#
# The run lasts a fixed number of predicted periods, so a slow corner gets
# as many periods as a fast one. Both times are rounded as the deck writes
# them, so the check of the stop time compares equal numbers.
proc settle::run_length {frequency} {
    variable enable_time
    variable periods
    variable steps_per_period
    set stop [format %.6g [expr {$enable_time + $periods / double($frequency)}]]
    set step [format %.6g [expr {1.0 / (double($frequency) * $steps_per_period)}]]
    return [list $stop $step]
}

# Build the deck lines of one run: EN rises with the sink and capacitor on IIN
#
# Gear integration with trtol=1 is used, so a latch edge inside one time
# step cannot lose its set pulse and give a false edge.
proc settle::deck_lines {netlist capacitance current stop step output} {
    variable supply
    variable enable_time
    set rise [expr {$enable_time + 10e-9}]
    set lines [list ".include \"$netlist\""]
    lappend lines "VDD vdd 0 $supply" "VEN en 0 pwl(0 0 $enable_time 0 $rise $supply)"
    lappend lines "BSINK iin 0 I=$current*tanh(max(V(iin),0)/0.02)" "CIN iin 0 $capacitance"
    lappend lines "XDUT vdd 0 en iin out cco" ".option method=gear trtol=1" .control
    lappend lines "tran $step $stop" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $output v(out)" "let stop_time = time\[length(time) - 1\]" "print stop_time" .endc
    return $lines
}

# Find the rising crossings of a waveform
proc settle::rising_edges {times values} {
    variable threshold
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($time - $previous_time) * ($threshold - $previous) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Measure when the periods settle in a wrdata table of time and v(out)
#
# The settled period is the mean of the last few periods, which must agree
# with each other. The settle time is the edge that ends the last period
# outside the band, counted from EN, or the first edge when none is outside.
proc settle::measure {text stop what} {
    variable enable_time
    variable band
    variable tail
    variable tail_band
    variable edges_needed

    # Read the waveform and find its edges
    set columns [char::read_columns $text $what]
    set times [char::column $columns time $what]
    set edges [rising_edges $times [char::column $columns v(out) $what]]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error "$what: the waveform ends at [format %.4g [lindex $times end]] s, before the stop time"
    }
    if {[llength $edges] < $edges_needed} {
        return -code error -errorcode {SETTLE EDGES} "$what: only [llength $edges] rising edges, $edges_needed needed"
    }

    # Take the settled period from the tail
    set periods {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lappend periods [expr {$second - $first}]
    }
    set last [lrange $periods end-[expr {$tail - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$last] / double($tail)}]
    foreach period $last {
        if {abs($period - $final) > $tail_band * $final} {
            return -code error -errorcode {SETTLE TAIL} "$what: the last $tail periods still move, not settled by the end of the run"
        }
    }
    if {$stop - [lindex $edges end] > 2.0 * $final} {
        return -code error -errorcode {SETTLE STOPPED} [format "%s: no edge after %.2f us, the oscillation stopped" $what [expr {1e6 * [lindex $edges end]}]]
    }

    # Find the last period outside the band
    set settled [lindex $edges 0]
    foreach period $periods edge [lrange $edges 1 end] {
        if {abs($period - $final) > $band * $final} {
            set settled $edge
        }
    }
    return [dict create settle [expr {$settled - $enable_time}] final $final edges [llength $edges] \
        ends [lmap edge [lrange $edges 1 end] {expr {$edge - $enable_time}}] periods $periods]
}

# Return the largest relative period error among periods that end after a time from EN
proc settle::worst_after {measured time} {
    set final [dict get $measured final]
    set worst 0.0
    foreach end [dict get $measured ends] period [dict get $measured periods] {
        if {$end > $time} {
            set worst [expr {max($worst, abs($period - $final) / $final)}]
        }
    }
    return $worst
}

# Find the largest capacitance of a ladder that settles within the limit in every case
#
# Results map each capacitance to a dict of case and settle time, where a
# settle time that is not a number marks a failed case. Every capacitance up
# to the answer must settle, so a miss low on the ladder caps it there.
proc settle::largest {results limit} {
    set largest 0.0
    foreach capacitance [lsort -real [dict keys $results]] {
        if {![dict size [dict get $results $capacitance]]} {
            break
        }
        set settled 1
        dict for {case time} [dict get $results $capacitance] {
            if {![string is double -strict $time] || $time != $time || $time > $limit} {
                set settled 0
            }
        }
        if {!$settled} {
            break
        }
        set largest $capacitance
    }
    return $largest
}
