# CCO settling with a capacitance on IIN
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]

proc fail {message} {
    puts stderr "iin_settle: $message"
    exit 1
}

# Read the arguments: netlist, IIN capacitance, input current, corner, temperature
if {[llength $argv] != 5} {
    fail "usage: tclsh bench/iin_settle.tcl NETLIST CAPACITANCE CURRENT CORNER TEMPERATURE"
}
lassign $argv netlist capacitance current corner temperature
foreach {name value} [list capacitance $capacitance current $current temperature $temperature] {
    if {![string is double -strict $value] || $value != $value} {
        fail "$name '$value' is not a number"
    }
}
if {![file readable $netlist]} {
    fail "cannot read $netlist"
}

# Write one deck: EN rises at 100 ns with the sink and capacitor on IIN
set folder [file join [bench::scratch iin-settle] run]
file mkdir $folder
set copy [file join $folder cco.spice]
file copy -force $netlist $copy
set stop 80e-6
set lines [list ".include \"$copy\"" "VDD vdd 0 1.2" "VEN en 0 pwl(0 0 100n 0 110n 1.2)"]
lappend lines "BSINK iin 0 I=$current*tanh(max(V(iin),0)/0.02)" "CIN iin 0 $capacitance"
lappend lines "XDUT vdd 0 en iin out cco" ".option method=gear trtol=1" .control
lappend lines "tran 5n $stop" "set wr_singlescale" "wrdata [file join $folder out.txt] v(out)" .endc
bench::write_deck $folder "riot iin_settle at $corner and $temperature C" $corner $temperature $lines
puts "iin_settle: $capacitance F on IIN, $current A, $corner $temperature C"

# Run ngspice in the run folder
cd $folder
if {[catch {exec ngspice -b deck.sp > run.log 2>@1} message]} {
    fail "ngspice failed: $message"
}
cd $root
set log [bench::read_file [file join $folder run.log]]
if {[catch {bench::check_log $log iin_settle} message]} {
    fail $message
}

# Find the rising edges of OUT
set edges {}
set previous_time 0.0
set previous 0.0
foreach line [split [bench::read_file [file join $folder out.txt]] \n] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
        fail "cannot read the waveform line '$line'"
    }
    lassign $line time value
    if {$previous < 0.6 && $value >= 0.6} {
        lappend edges [expr {$previous_time + ($time - $previous_time) * (0.6 - $previous) / ($value - $previous)}]
    }
    set previous_time $time
    set previous $value
}
if {[llength $edges] < 8} {
    fail "only [llength $edges] rising edges in $stop s"
}

# Take the settled period from the last four and find when every later period holds it
set periods {}
foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
    lappend periods [expr {$second - $first}]
}
set final [expr {([lindex $periods end] + [lindex $periods end-1] + [lindex $periods end-2] + [lindex $periods end-3]) / 4.0}]
set settle [lindex $edges 0]
foreach period $periods edge [lrange $edges 1 end] {
    if {abs($period - $final) > 0.02 * $final} {
        set settle $edge
    }
}
puts [format "settle_us = %.3f" [expr {1e6 * ($settle - 100e-9)}]]
puts [format "final_period_us = %.4f" [expr {1e6 * $final}]]
file delete -force [file dirname $folder]
