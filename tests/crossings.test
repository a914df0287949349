# Crossing runner tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
puts "crossings.test: the CCO crossing runner on stand-in decks"

# Run the crossing runner on a stand-in deck at one case and return its exit status and output
proc crossings {deck args} {
    global root cases
    set command [list tclsh [file join $root bench crossings.tcl] -netlist [file join $cases load.spice] \
        -deck [file join $cases $deck] -process tt -vdd 1.1 -temp 27 -j 1 {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    puts "    [lindex [split [string trim $output] \n] end]"
    return [list $status $output]
}

# Read the linearity column of the table's only row
proc linearity {output} {
    foreach line [split $output \n] {
        if {[regexp {^tt\s+nominal\s+1\.1\s+27\s+(\S+)} $line -> figure]} {
            return $figure
        }
    }
    return none
}

test crossings-straight {a straight sweep reads 0% and passes} -body {
    lassign [crossings straight.sp] status output
    list $status [linearity $output]
} -result {0 0.00}

test crossings-bent {a top point 10% low reads 7.74%, the figure of a separate least-squares fit} -body {
    lassign [crossings bent.sp] status output
    list $status [linearity $output]
} -result {0 7.74}

test crossings-garbled {a garbled sweep point fails the run} -body {
    lassign [crossings garbled.sp] status output
    list $status [string match "*1 of 1 runs failed*" $output]
} -result {1 1}

test crossings-missing-netlist {a netlist that is not there fails before any run} -body {
    set status [catch {exec tclsh [file join $root bench crossings.tcl] -netlist [file join $cases none.spice] 2>@1} output]
    list $status [string match "*cannot read*none.spice*" $output]
} -result {1 1}

test crossings-bad-jobs {a run count that is not a positive integer fails} -body {
    lassign [crossings straight.sp -j 0] status output
    list $status [string match "*-j takes a positive count*" $output]
} -result {1 1}

test crossings-passive-cases {ss and ff run against both passive corners} -body {
    lassign [crossings straight.sp -process {ss ff}] status output
    list $status [regexp -all -line {^(ss\s+high|ss\s+low|ff\s+low|ff\s+high)\s} $output]
} -result {0 4}

cleanupTests
