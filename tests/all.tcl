# Test runner
package require tcltest

namespace eval riot_tests {
    variable folder [file dirname [file normalize [info script]]]
    variable previous {Total 0 Passed 0 Skipped 0 Failed 0}
    variable totals {}
    variable misses {}
    variable current ""
    variable broken {}
}

# Record every test that carries the knownMiss constraint
proc riot_tests::note {command operation} {
    variable misses
    set arguments [lrange $command 3 end]
    set constraints {}
    if {[string match -* [lindex $arguments 0]] && [llength $arguments] % 2 == 0} {
        if {[dict exists $arguments -constraints]} {
            set constraints [dict get $arguments -constraints]
        }
    } elseif {[llength $arguments] == 3} {
        set constraints [lindex $arguments 0]
    }
    if {[regexp {\mknownMiss\M} $constraints]} {
        lappend misses [lindex $command 1]
    }
}

# Print the counts of the file that is open since the last report
proc riot_tests::close_file {note} {
    variable current
    variable previous
    variable broken
    if {$current eq ""} {
        return
    }
    set now [array get ::tcltest::numTests]
    set counts {}
    foreach kind {Passed Failed Skipped} {
        lappend counts [expr {[dict get $now $kind] - [dict get $previous $kind]}] [string tolower $kind]
    }
    puts [format "== %s: %d %s, %d %s, %d %s%s" $current {*}$counts $note]
    if {$note ne ""} {
        lappend broken $current
    }
    set previous $now
    set current ""
}

# Note each test file as it is sourced, closing one that never reached cleanupTests
proc riot_tests::open_file {command operation} {
    variable current
    set path [lindex $command end]
    if {[string match *.test $path]} {
        close_file ", did not finish"
        set current [file tail $path]
    }
}

# Report a file as it reaches cleanupTests, and keep the totals of the final call
proc riot_tests::report {} {
    variable totals
    if {[string match *.test [info script]]} {
        close_file ""
    } else {
        close_file ", did not finish"
        set totals [array get ::tcltest::numTests]
    }
}

# Configure tcltest: every test file, sourced into this interpreter
set riot_tests::runMisses [expr {[info exists env(RIOT_RUN_MISSES)] && $env(RIOT_RUN_MISSES) eq "1"}]
::tcltest::configure -testdir $riot_tests::folder -file *.test -singleproc 1 -verbose {body pass skip error}
::tcltest::configure {*}$argv
::tcltest::testConstraint knownMiss $riot_tests::runMisses
proc ::tcltest::cleanupTestsHook {} {riot_tests::report}
trace add execution ::tcltest::test enter riot_tests::note
trace add execution ::source enter riot_tests::open_file

# Run every file
::tcltest::runAllTests
flush stdout

# Print the summary line last, counting each file that did not finish as a failure
set riot_tests::passed [dict get $riot_tests::totals Passed]
set riot_tests::failed [expr {[dict get $riot_tests::totals Failed] + [llength $riot_tests::broken]}]
set riot_tests::skipped [dict get $riot_tests::totals Skipped]
if {[llength $riot_tests::misses]} {
    puts "known misses: [join [lsort -unique $riot_tests::misses]]"
}
set riot_tests::summary "$riot_tests::passed passed, $riot_tests::failed failed"
if {$riot_tests::skipped > 0} {
    append riot_tests::summary ", $riot_tests::skipped skipped"
}
puts $riot_tests::summary
exit [expr {$riot_tests::failed > 0}]
