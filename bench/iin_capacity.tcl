# Largest capacitance on IIN that the CCO settles with

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]
source [file join $here settle.tcl]

set current 200e-9
set capacitances {1e-12 2e-12 5e-12 10e-12 20e-12}
set corners {tt ss ff}
set temperatures {-40 125}
set limit_us 12.5

proc fail {message} {
    puts stderr "iin_capacity: $message"
    exit 1
}

# Read the options
set usage "usage: tclsh bench/iin_capacity.tcl ?netlist? ?-predict cco_predict.tcl? ?-capacitances list? ?-corners list? ?-temperatures list? ?-require capacitance?"
set netlist [file join $root views cco.spice]
set predict ""
set require ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -glob -- $option {
        -predict - -capacitances - -corners - -temperatures - -require {
            if {![llength $arguments]} {
                fail $usage
            }
            set arguments [lassign $arguments value]
            set [string range $option 1 end] $value
        }
        -* {
            fail $usage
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
foreach value [concat $capacitances $temperatures $require] {
    if {![string is double -strict $value] || $value != $value} {
        fail "\"$value\" is not a number"
    }
}
if {![llength $capacitances] || ![llength $corners] || ![llength $temperatures]} {
    fail "no capacitance, corner or temperature to run"
}
set capacitances [lsort -real -unique $capacitances]
if {[catch {bench::jobs} jobs]} {
    fail $jobs
}

# Look up the predicted frequency of every case
foreach corner $corners {
    foreach temperature $temperatures {
        if {[catch {settle::predicted $predict $corner $temperature $current} frequency]} {
            fail "cannot read the prediction: $frequency"
        }
        dict set frequencies $corner $temperature $frequency
    }
}

# Prepare one run folder per case and capacitance
set scratch [bench::scratch iin-capacity]
set copy [file join $scratch cco.spice]
file copy -force $netlist $copy
set runs {}
foreach corner $corners {
    foreach temperature $temperatures {
        lassign [settle::run_length [dict get $frequencies $corner $temperature]] stop step
        foreach capacitance $capacitances {
            set key [format "%s %s C %g pF" $corner $temperature [expr {1e12 * $capacitance}]]
            set folder [file join $scratch [format "%s_%s_%gp" $corner $temperature [expr {1e12 * $capacitance}]]]
            set lines [settle::deck_lines $copy $capacitance $current $stop $step [file join $folder out.txt]]
            if {[catch {bench::write_deck $folder "riot iin_capacity at $corner and $temperature C" $corner $temperature $lines} message]} {
                fail "cannot write the deck of $key: $message"
            }
            lappend runs [list $key $folder]
            dict set cases $key [list $corner $temperature $capacitance $folder $stop]
        }
    }
}
puts [format "iin_capacity: %s, %g A, %d cases by %d capacitances, %d periods a run, %d parallel runs" \
    $netlist $current [expr {[llength $corners] * [llength $temperatures]}] [llength $capacitances] $settle::periods $jobs]

# Run ngspice
set started [clock milliseconds]
set results [bench::run_all $runs $jobs iin_capacity]
puts [format "iin_capacity: simulations took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Measure every run, keeping the reason of each one that gives no settle time
#
# A stalled or unsettled CCO is a result of that case, but a run that could
# not be made or read fails the bench as well.
set table {}
set errors_after {}
set errors {}
set misses {}
foreach capacitance $capacitances {
    dict set table $capacitance {}
}
dict for {key case} $cases {
    lassign $case corner temperature capacitance folder stop
    lassign [dict get $results $key] status log
    if {[catch {
        bench::check_log $log $key
        if {$status ne "ok"} {
            error "$key: ngspice did not finish cleanly"
        }
        set reached [dict get [bench::values $log stop_time $key] stop_time]
        if {$reached < $stop * (1.0 - 1e-6)} {
            error "$key: the transient stopped at [format %.4g $reached] s"
        }
        set measured [settle::measure [bench::read_file [file join $folder out.txt]] $stop $key]
    } message options]} {
        dict set table $capacitance "$corner $temperature" fail
        lappend misses "$message (see [file join $folder ngspice.log])"
        if {[lindex [dict get $options -errorcode] 0] ne "SETTLE"} {
            lappend errors $message
        }
        continue
    }
    dict set table $capacitance "$corner $temperature" [format %.2f [expr {1e6 * [dict get $measured settle]}]]
    dict set errors_after $capacitance "$corner $temperature" [format %.2f [expr {100.0 * [settle::worst_after $measured [expr {1e-6 * $limit_us}]]}]]
}

# Print a table with one row a capacitance, marking the values past a limit
proc print_table {title values limit} {
    global capacitances corners temperatures
    set header [format "%8s" "C (pF)"]
    foreach corner $corners {
        foreach temperature $temperatures {
            append header [format "  %9s" "$corner $temperature"]
        }
    }
    puts "iin_capacity: $title"
    puts $header
    foreach capacitance $capacitances {
        set row [format "%8g" [expr {1e12 * $capacitance}]]
        foreach corner $corners {
            foreach temperature $temperatures {
                set value fail
                if {[dict exists $values $capacitance "$corner $temperature"]} {
                    set value [dict get $values $capacitance "$corner $temperature"]
                }
                set mark [expr {[string is double -strict $value] && $value <= $limit ? " " : "*"}]
                append row [format "  %8s%s" $value $mark]
            }
        }
        puts $row
    }
}

# Print the settle times and the period errors left after the limit
print_table "settle time after EN rises, us (limit $limit_us us)" $table $limit_us
print_table "largest period error after $limit_us us, % (limit [expr {100 * $settle::band}] %)" $errors_after [expr {100 * $settle::band}]
foreach miss $misses {
    puts "iin_capacity: FAIL $miss"
}

# Report the largest capacitance that settles in every case
set largest [settle::largest $table $limit_us]
if {$largest > 0} {
    puts [format "iin_capacity: largest_pf = %g, settled within %g us in every case" [expr {1e12 * $largest}] $limit_us]
} else {
    puts [format "iin_capacity: largest_pf = 0, %g pF already misses %g us" [expr {1e12 * [lindex $capacitances 0]}] $limit_us]
}

# Keep only the folders of failed runs
dict for {key case} $cases {
    set folder [lindex $case 3]
    if {[string is double -strict [dict get $table [lindex $case 2] "[lindex $case 0] [lindex $case 1]"]]} {
        file delete -force $folder
    }
}
if {$errors ne ""} {
    fail "[llength $errors] runs could not be made or read"
}
if {$require ne "" && $largest < $require * (1.0 - 1e-9)} {
    fail [format "%g pF is required" [expr {1e12 * $require}]]
}
if {$misses eq ""} {
    file delete -force $scratch
}
