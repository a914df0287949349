# CCO start and run at the bottom of the range

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]
source [file join $root char parse.tcl]
source [file join $root lib riot measure.tcl]

set corners {tt ss ff sf fs}
set temperatures {-40 27 125}
set supply 1.2
set current 200e-9
set enable_time 100e-9
set settle 1.5e-6
set edges_needed 6
set stretch 2.0
set threshold 0.6
set jitter 0.2

proc fail {message} {
    puts stderr "start_run: $message"
    exit 1
}

# Read the options
set netlist [file join $root views cco.spice]
set predict ""
set output ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -glob -- $option {
        -predict {
            set arguments [lassign $arguments predict]
        }
        -o {
            set arguments [lassign $arguments output]
        }
        -* {
            fail "usage: tclsh bench/start_run.tcl ?netlist? ?-predict cco_predict.tcl? ?-o table.tcl?"
        }
        default {
            set netlist $option
        }
    }
}
set netlist [file normalize $netlist]
if {$predict eq ""} {
    set predict [file join [file dirname $netlist] cco_predict.tcl]
}
if {![file readable $netlist]} {
    fail "cannot read the netlist $netlist"
}
if {[catch {bench::jobs} jobs]} {
    fail $jobs
}

# Look up the predicted frequency at the bottom of the range
proc predicted {table corner temperature} {
    global current
    global supply
    foreach {point frequency} [riot::measure::predictions $table $supply $corner $temperature] {
        if {abs($point - $current) < 1e-3 * $current} {
            return $frequency
        }
    }
    error "no prediction at [format %g $current] A for $corner $temperature C"
}
if {[catch {
    set table [apply {{path} {source $path; return $cco_predict}} $predict]
    set slowest Inf
    foreach corner $corners {
        foreach temperature $temperatures {
            set slowest [expr {min($slowest, [predicted $table $corner $temperature])}]
        }
    }
} message]} {
    fail "cannot read the predictions in $predict: $message"
}

# Stretch the slowest predicted period, so a slow corner still shows its edges
set period [expr {$stretch / $slowest}]
set start [expr {$enable_time + $settle}]
set stop [expr {$start + $edges_needed * $period}]
set step [expr {1.0 / $slowest / 1500.0}]
puts [format "start_run: %s, %g A, slowest prediction %.0f Hz, %d periods of %.2f us after %.1f us, stop at %.1f us, %d parallel runs" \
    $netlist $current $slowest $edges_needed [expr {1e6 * $period}] [expr {1e6 * $start}] [expr {1e6 * $stop}] $jobs]

# Write the deck of one corner and temperature
#
# Gear integration with trtol=1 is used: with the default truncation error
# a latch edge inside one 5 ns step could lose its set pulse and give a
# false edge, which a run with 0.5 ns steps did not show.
proc write_deck {folder corner temperature} {
    global copy supply current enable_time step stop
    set rise [expr {$enable_time + 10e-9}]
    set lines [list ".include \"$copy\""]
    lappend lines "VDD vdd 0 $supply" "VEN en 0 pwl(0 0 $enable_time 0 $rise $supply)"
    lappend lines "BSINK iin 0 I=$current*tanh(max(V(iin),0)/0.02)"
    lappend lines "XDUT vdd 0 en iin out cco" ".option method=gear trtol=1" .control
    lappend lines "tran [format %.6g $step] [format %.6g $stop]" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata [file join $folder out.txt] v(out)" "let stop_time = time\[length(time) - 1\]" "print stop_time" .endc
    bench::write_deck $folder "riot start_run at $corner and $temperature C" $corner $temperature $lines
}

# Find the rising crossings of the output after the start-up
proc rising_edges {times values} {
    global threshold start
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($threshold - $previous) / ($value - $previous)}]
            if {$crossing > $start} {
                lappend edges $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Prepare one run folder per corner and temperature
set scratch [bench::scratch start-run]

# Copy the netlist, so a sizer run during the bench cannot change it
set copy [file join $scratch cco.spice]
file copy -force $netlist $copy
set runs {}
foreach corner $corners {
    foreach temperature $temperatures {
        set folder [file join $scratch ${corner}_$temperature]
        if {[catch {write_deck $folder $corner $temperature} message]} {
            fail "cannot write the deck of $corner $temperature C: $message"
        }
        lappend runs [list "$corner $temperature C" $folder]
    }
}

# Run ngspice
set started [clock milliseconds]
set results [bench::run_all $runs $jobs start_run]
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "start_run: simulations took $seconds s"

# Count the edges of every point and judge it
set rows {}
set errors {}
set failures {}
foreach corner $corners {
    foreach temperature $temperatures {
        set key "$corner $temperature C"
        set folder [file join $scratch ${corner}_$temperature]
        lassign [dict get $results $key] status log
        if {[catch {
            set reached [dict get [bench::values $log stop_time $key] stop_time]
            if {$status ne "ok"} {
                error "$key: ngspice did not finish cleanly"
            }
            if {$reached < $stop * (1.0 - 1e-6)} {
                error "$key: the transient stopped at [format %.3g $reached] s"
            }
            set waveform [char::read_columns [bench::read_file [file join $folder out.txt]] "$key out.txt"]
            set edges [rising_edges [char::column $waveform time "$key out.txt"] [char::column $waveform v(out) "$key out.txt"]]
        } message]} {
            lappend errors "$message (see [file join $folder ngspice.log])"
            continue
        }

        # Take the frequency from the second edge on, past the first long ramp
        set count [llength $edges]
        set frequency 0.0
        if {$count >= 3} {
            set frequency [expr {($count - 2) / ([lindex $edges end] - [lindex $edges 1])}]
        }
        set last [expr {$count ? [lindex $edges end] : 0.0}]

        # Compare every period after the first with the median, so extra edges cannot pass as a count
        set periods {}
        foreach earlier [lrange $edges 1 end-1] later [lrange $edges 2 end] {
            lappend periods [expr {$later - $earlier}]
        }
        set spread 0.0
        if {[llength $periods]} {
            set sorted [lsort -real $periods]
            set median [lindex $sorted [expr {[llength $sorted] / 2}]]
            set spread [expr {max(1.0 - [lindex $sorted 0] / $median, [lindex $sorted end] / $median - 1.0)}]
        }
        set prediction [predicted $table $corner $temperature]
        set broken {}
        if {$count < $edges_needed} {
            lappend broken "$count rising edges after start-up, $edges_needed needed"
        }
        if {$last < $stop - 2.0 * $period} {
            lappend broken [format "no edge after %.1f us, the oscillation stopped" [expr {1e6 * $last}]]
        }
        if {$spread > $jitter} {
            lappend broken [format "a period is %.0f%% off the median" [expr {100.0 * $spread}]]
        }
        set row [dict create corner $corner temperature $temperature edges $count \
            frequency [format %.0f $frequency] predicted $prediction \
            ratio [format %.4f [expr {$frequency / $prediction}]] last_edge [format %.4g $last] \
            spread [format %.4f $spread] \
            verdict [expr {$broken eq "" ? "pass" : "fail"}]]
        lappend rows $row
        if {$broken ne ""} {
            lappend failures "$key: [join $broken {, }]"
        }
    }
}
if {$errors ne ""} {
    fail "the run could not be made, runs are kept in $scratch\n  [join $errors "\n  "]"
}

# Print the table, one Tcl list a line
set columns {corner temperature edges frequency predicted ratio last_edge spread verdict}
puts "# [join $columns { }]"
foreach row $rows {
    dict with row {
        puts [format "%-4s  %4s  %3d  %8s  %8.0f  %s  %-10s  %s  %s" $corner $temperature $edges $frequency $predicted $ratio $last_edge $spread $verdict]
    }
}

# Write the table for other scripts
if {$output ne ""} {
    set text "# Generated by tclsh bench/start_run.tcl; do not edit\nset start_run \{\n"
    foreach row $rows {
        append text "    \{$row\}\n"
    }
    append text "\}\n"
    if {[catch {bench::write_file $output $text} message]} {
        fail "cannot write $output: $message"
    }
}

# Judge the run
if {$failures ne ""} {
    puts "start_run: [llength $failures] of [llength $rows] points fail, runs are kept in $scratch"
    foreach failure $failures {
        puts "start_run: FAIL $failure"
    }
    exit 1
}
file delete -force $scratch
puts "start_run: all [llength $rows] points oscillate"
