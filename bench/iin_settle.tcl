# CCO settling with a capacitance on IIN
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]
source [file join $here settle.tcl]

proc fail {message} {
    puts stderr "iin_settle: $message"
    exit 1
}

# Read the arguments: netlist, IIN capacitance, input current, corner, temperature
set usage "usage: tclsh bench/iin_settle.tcl NETLIST CAPACITANCE CURRENT CORNER TEMPERATURE ?-predict cco_predict.tcl?"
set predict ""
if {[llength $argv] == 7 && [lindex $argv 5] eq "-predict"} {
    set predict [lindex $argv 6]
} elseif {[llength $argv] != 5} {
    fail $usage
}
lassign $argv netlist capacitance current corner temperature
foreach {name value} [list capacitance $capacitance current $current temperature $temperature] {
    if {![string is double -strict $value] || $value != $value} {
        fail "$name '$value' is not a number"
    }
}
set netlist [file normalize $netlist]
if {![file readable $netlist]} {
    fail "cannot read $netlist"
}
if {$predict eq ""} {
    set predict [file join [file dirname $netlist] cco_predict.tcl]
}

# Write one deck for a fixed count of predicted periods
if {[catch {settle::predicted $predict $corner $temperature $current} frequency]} {
    fail "cannot read the prediction: $frequency"
}
lassign [settle::run_length $frequency] stop step
set folder [file join [bench::scratch iin-settle] run]
file mkdir $folder
set copy [file join $folder cco.spice]
file copy -force $netlist $copy
set output [file join $folder out.txt]
if {[catch {bench::write_deck $folder "riot iin_settle at $corner and $temperature C" $corner $temperature \
        [settle::deck_lines $copy $capacitance $current $stop $step $output]} message]} {
    fail "cannot write the deck: $message"
}
puts "iin_settle: $capacitance F on IIN, $current A, $corner $temperature C, $settle::periods periods of the prediction"

# Run ngspice in the run folder
cd $folder
if {[catch {exec ngspice -b deck.sp > run.log 2>@1} message]} {
    fail "ngspice failed: $message"
}
cd $root
set log [bench::read_file [file join $folder run.log]]

# Measure the settle time
if {[catch {
    set reached [dict get [bench::values $log stop_time iin_settle] stop_time]
    if {$reached < $stop * (1.0 - 1e-6)} {
        error "the transient stopped at [format %.4g $reached] s"
    }
    set measured [settle::measure [bench::read_file $output] $stop iin_settle]
} message]} {
    fail "$message (run kept in $folder)"
}
puts [format "settle_us = %.3f" [expr {1e6 * [dict get $measured settle]}]]
puts [format "final_period_us = %.4f" [expr {1e6 * [dict get $measured final]}]]
file delete -force [file dirname $folder]
