# Count table: the log reading of bench/count_table.tcl and the committed table
package require tcltest
namespace import ::tcltest::test

namespace eval count_table_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases count_table]
    variable key {1.2 tt nominal 27}
}
source [file join $count_table_test::root bench count_table.tcl]
puts "count_table.test: CCO and clock figures from real and broken logs, and the committed count table"

proc count_table_test::case_text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Read a case's log as the script reads the run at tt, nominal, 1.2 V and 27 C
proc count_table_test::read_case {kind text} {
    variable key
    return [count_table::run_frequency $kind $key [list ok $text]]
}

# Error lines of the shared log check
test count-table-log-error-line {a plain "Error:" line of ngspice fails the shared log check} -body {
    list [catch {bench::check_log "Error: measure edge_last when(WHEN) : out of interval" case}] \
        [catch {bench::check_log "Error = 0.1 %" case}]
} -result {1 0}

# CCO at 5 uA
test count-table-cco-good {a real CCO run at tt, nominal, 1.2 V and 27 C reads 3.97268 MHz} -body {
    format %.6g [count_table_test::read_case cco [count_table_test::case_text cco_good.txt]]
} -result 3.97268e+06

test count-table-cco-garbled {a garbled CCO frequency fails, naming the case} -body {
    count_table_test::read_case cco [count_table_test::case_text cco_garbled.txt]
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: sweep: 'sweep_point 5e-06 3.97x68E+06' holds no current and frequency}

test count-table-cco-missing {a CCO log without its frequency fails, naming the case} -body {
    count_table_test::read_case cco [count_table_test::case_text cco_missing.txt]
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: sweep: found 0 points, expected 1}

test count-table-cco-error {a CCO run that never reached its last edge fails on ngspice's first error line} -body {
    count_table_test::read_case cco [count_table_test::case_text cco_error.txt]
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: ngspice reported "Error: measure  edge_last  when(WHEN) : out of interval"}

test count-table-cco-error-line {one ngspice error line fails a log whose frequency reads well} -body {
    set error [lindex [regexp -inline -line {^Error: RHS.*$} [count_table_test::case_text cco_error.txt]] 0]
    count_table_test::read_case cco "[count_table_test::case_text cco_good.txt]$error\n"
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: ngspice reported "Error: RHS "5/(edge_last-edge_first)" invalid"}

test count-table-cco-twice {a CCO log with its frequency printed twice fails} -body {
    set text [count_table_test::case_text cco_good.txt]
    count_table_test::read_case cco "$text[lindex [regexp -inline -line {^sweep_point.*$} $text] 0]\n"
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: sweep: found 2 points, expected 1}

test count-table-cco-other-current {a frequency printed at another current fails} -body {
    count_table_test::read_case cco [string map {{sweep_point 5e-06 } {sweep_point 1e-06 }} [count_table_test::case_text cco_good.txt]]
} -returnCodes error -result {cco at tt, nominal passives, 1.2 V, 27 C: the run printed its frequency at 1e-06 A, not at 5e-06 A}

test count-table-cco-nan {a frequency of nan fails} -body {
    count_table_test::read_case cco [string map {{sweep_point 5e-06 3.97268E+06} {sweep_point 5e-06 nan}} [count_table_test::case_text cco_good.txt]]
} -returnCodes error -match glob -result {cco at tt, nominal passives, 1.2 V, 27 C: *}

# Clock
test count-table-clock-good {a real clock run at tt, nominal, 1.2 V and 27 C reads 5 periods over 60.15 us, 83.1246 kHz} -body {
    format %.6g [count_table_test::read_case clock [count_table_test::case_text clock_good.txt]]
} -result 83124.6

test count-table-clock-garbled {a garbled clock edge fails, naming the case} -body {
    count_table_test::read_case clock [count_table_test::case_text clock_garbled.txt]
} -returnCodes error -result {clock at tt, nominal passives, 1.2 V, 27 C: clock: 'clock_edges 5 3.67167E-05 9.68674E-0S' holds '9.68674E-0S', not a number}

test count-table-clock-missing {a clock log without its swing line fails, naming the case} -body {
    count_table_test::read_case clock [count_table_test::case_text clock_missing.txt]
} -returnCodes error -result {clock at tt, nominal passives, 1.2 V, 27 C: clock: no 'clock_swing' line; the run did not reach its measured edges}

test count-table-clock-error {a clock run that never reached its last edge fails on ngspice's first error line} -body {
    count_table_test::read_case clock [count_table_test::case_text clock_error.txt]
} -returnCodes error -result {clock at tt, nominal passives, 1.2 V, 27 C: ngspice reported "Error: measure  clock_last  when(WHEN) : out of interval"}

test count-table-clock-stalled {a last period that does not reach 90% of the supply inside the window fails} -body {
    count_table_test::read_case clock [string map {{clock_swing 8.66781E-05} {clock_swing 9.7E-05}} [count_table_test::case_text clock_good.txt]]
} -returnCodes error -match glob -result {clock at tt, nominal passives, 1.2 V, 27 C: clock: the last period's 90% crossing at 9.7E-05 s lies outside *}

# A run that ngspice did not finish
test count-table-run-failed {a failed run fails with its error line, naming the case} -body {
    count_table::run_frequency clock {1.3 ss high -40} [list failed "Circuit: x\nError: ngspice exited with an error (child process exited abnormally)\n"]
} -returnCodes error -result {clock at ss, high passives, 1.3 V, -40 C: ngspice reported "Error: ngspice exited with an error (child process exited abnormally)"}

# Options, refused before any run
test count-table-missing-netlist {a netlist that is not there fails before any run} -body {
    set status [catch {exec [info nameofexecutable] [file join $count_table_test::root bench count_table.tcl] \
        -cco [file join $count_table_test::cases none.spice] -o [file join [tcltest::temporaryDirectory] none.tcl] 2>@1} output]
    list $status [string match "*cannot read*none.spice*" $output]
} -result {1 1}

test count-table-bad-jobs {a run count that is not a positive integer fails before any run} -body {
    set status [catch {exec [info nameofexecutable] [file join $count_table_test::root bench count_table.tcl] \
        -cco [file join $count_table_test::root tests cases crossings load.spice] \
        -ring [file join $count_table_test::root tests cases crossings load.spice] \
        -j 0 -o [file join [tcltest::temporaryDirectory] none.tcl] 2>@1} output]
    list $status [string match "*-j takes a positive count*" $output]
} -result {1 1}

# The committed table
test count-table-file-crossings {the committed table holds all 135 crossings with four positive numbers each} -body {
    count_table::check_table [count_table::read_table [file join $count_table_test::root tech count_table.tcl]]
} -result 135

test count-table-file-format {the committed table is the script's own output, byte for byte, stamp first} -body {
    set path [file join $count_table_test::root tech count_table.tcl]
    set text [bench::read_file $path]
    list [expr {[count_table::format_table [count_table::read_table $path]] eq $text}] \
        [expr {[lindex [split $text \n] 0] eq $count_table::stamp}] [regexp {/tmp|/work|/home|/opt} $text]
} -result {1 1 0}

test count-table-check-missing {a table without one crossing fails the check} -body {
    set table [count_table::read_table [file join $count_table_test::root tech count_table.tcl]]
    dict unset table 1.3 fs low 125
    count_table::check_table $table
} -returnCodes error -result {the table has no entry at 1.3 fs low 125}

test count-table-check-negative {a table with a figure that is not positive fails the check} -body {
    set table [count_table::read_table [file join $count_table_test::root tech count_table.tcl]]
    dict set table 1.1 ss high -40 clock_hz -1
    count_table::check_table $table
} -returnCodes error -result {clock_hz at 1.1 ss high -40 is "-1", not a positive number}

# A second simulation at one crossing
#
# The case holds what signoff sim printed at tt, 1.2 V and 27 C on the same
# extracted netlists. Its deck runs with reltol=1e-4 where this script keeps
# ngspice's default, which moved the CCO by 0.17% and the clock by 0.01%
# when both were tried on one deck. Remake the case after a change of the design.
test count-table-signoff-tt {the table's tt, nominal, 1.2 V, 27 C entry is within 0.5% of signoff sim's CCO at 5 uA, clock and count} -body {
    set text [count_table_test::case_text signoff_tt.txt]
    set clock [expr {1e3 * [dict get [bench::values $text freq_khz signoff] freq_khz]}]
    set cco [lindex [riot::measure::sweep_points $text 1] 0 1]
    set entry [dict get [count_table::read_table [file join $count_table_test::root tech count_table.tcl]] 1.2 tt nominal 27]
    set cco_table [expr {double([dict get $entry cco_hz])}]
    set clock_table [expr {double([dict get $entry clock_hz])}]
    puts [format "    CCO %.6g Hz against signoff's %.6g (%+.3f%%), clock %.6g Hz against %.6g (%+.3f%%)" \
        $cco_table $cco [expr {100.0 * ($cco_table / $cco - 1.0)}] $clock_table $clock [expr {100.0 * ($clock_table / $clock - 1.0)}]]
    list [expr {abs($cco_table / $cco - 1.0) < 0.005}] [expr {abs($clock_table / $clock - 1.0) < 0.005}] \
        [expr {abs(($cco_table / $clock_table) / ($cco / $clock) - 1.0) < 0.005}]
} -result {1 1 1}

::tcltest::cleanupTests
