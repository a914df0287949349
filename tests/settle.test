# Settle time measurement
package require tcltest
namespace import ::tcltest::test

namespace eval settle_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases settle]
}
source [file join $settle_test::root bench settle.tcl]
puts "settle.test: settle time of synthetic output trains and the largest settled capacitance"

# Measure one synthetic train, stopping at the given time in microseconds
proc settle_test::measure {name stop_us} {
    variable cases
    set channel [open [file join $cases $name.txt]]
    set text [read $channel]
    close $channel
    set result [settle::measure $text [expr {$stop_us * 1e-6}] $name]
    return [list [format %.3f [expr {1e6 * [dict get $result settle]}]] [format %.3f [expr {1e6 * [dict get $result final]}]] [dict get $result edges]]
}

# Return the error code and message of a train that must fail
proc settle_test::refused {name stop_us} {
    variable cases
    set channel [open [file join $cases $name.txt]]
    set text [read $channel]
    close $channel
    if {![catch {settle::measure $text [expr {$stop_us * 1e-6}] $name} message options]} {
        return "measured: $message"
    }
    return [list [lrange [dict get $options -errorcode] 0 1] $message]
}

# Check trains that settle
test settle-train {a train that settles after two short periods reads its third edge} -body {
    settle_test::measure settled 66
} -result {8.900 6.000 12}

test settle-past-band-long {a period 2.1% long after the short ones moves the settle time to its end} -body {
    settle_test::measure past_band 66
} -result {15.026 6.000 12}

test settle-past-band-short {a period 2.1% short moves the settle time to its end} -body {
    settle_test::measure past_band_short 66
} -result {14.774 6.000 12}

test settle-inside-band {a period 1.9% long stays inside the band} -body {
    settle_test::measure inside_band 66
} -result {8.900 6.000 12}

# Check trains and tables that must fail
test settle-too-few-edges {seven edges are too few} -body {
    settle_test::refused too_few 66
} -result {{SETTLE EDGES} {too_few: only 7 rising edges, 8 needed}}

test settle-still-moving {a train whose last periods still grow is not settled} -body {
    settle_test::refused still_moving 66
} -result {{SETTLE TAIL} {still_moving: the last 4 periods still move, not settled by the end of the run}}

test settle-stopped {a train that stops well before the end of the run fails} -body {
    settle_test::refused stopped 80
} -result {{SETTLE STOPPED} {stopped: no edge after 63.00 us, the oscillation stopped}}

test settle-short-run {a waveform that ends before the stop time fails} -body {
    settle_test::refused settled 70
} -match glob -result {NONE {settled: the waveform ends at 6.6e-05 s, before the stop time}}

test settle-garbled {a garbled value fails} -body {
    settle_test::refused garbled 66
} -match glob -result {NONE {garbled: row 11 cannot be parsed, "1.2x" is not a number}}

test settle-missing-value {a row without its value fails} -body {
    settle_test::refused missing_value 66
} -match glob -result {NONE {missing_value: row 15 has 1 values for 2 columns*}}

test settle-header-only {a waveform without rows fails} -body {
    settle_test::refused header_only 66
} -result {NONE {header_only: no data rows}}

test settle-wrong-column {a waveform without v(out) fails} -body {
    settle_test::refused wrong_column 66
} -result {NONE {wrong_column: missing column v(out)}}

test settle-empty {an empty waveform fails} -body {
    list [catch {settle::measure "" 66e-6 empty} message] $message
} -result {1 {empty: no output}}

# Check the largest capacitance of a ladder
test settle-largest-all {every case of every capacitance settles} -body {
    settle::largest {1e-12 {{tt -40} 3.1 {ss 125} 4.0} 5e-12 {{tt -40} 9.0 {ss 125} 12.5}} 12.5
} -result 5e-12

test settle-largest-just-past {a case just past 12.5 us takes its capacitance off} -body {
    settle::largest {1e-12 {{tt -40} 3.1 {ss 125} 4.0} 5e-12 {{tt -40} 9.0 {ss 125} 12.51}} 12.5
} -result 1e-12

test settle-largest-miss-first {a miss in the first case counts} -body {
    settle::largest {1e-12 {{tt -40} 3.1 {ss 125} 4.0} 5e-12 {{tt -40} 13.0 {ss 125} 9.0}} 12.5
} -result 1e-12

test settle-largest-miss-second {a miss in the second case counts} -body {
    settle::largest {1e-12 {{tt -40} 3.1 {ss 125} 4.0} 5e-12 {{tt -40} 9.0 {ss 125} 13.0}} 12.5
} -result 1e-12

test settle-largest-low-miss {a miss low on the ladder caps the answer even when a larger capacitance settles} -body {
    settle::largest {5e-12 {{tt -40} 9.0} 1e-12 {{tt -40} 3.0} 2e-12 {{tt -40} 14.0}} 12.5
} -result 1e-12

test settle-largest-failed-case {a failed case never reads as settled} -body {
    settle::largest {1e-12 {{tt -40} 3.1 {ss 125} fail} 5e-12 {{tt -40} 9.0 {ss 125} 9.0}} 12.5
} -result 0.0

test settle-largest-empty {a capacitance without cases settles nothing} -body {
    settle::largest {1e-12 {{tt -40} 3.1} 5e-12 {}} 12.5
} -result 1e-12

# Check the run length and the prediction lookup
test settle-run-length {a run lasts 20 predicted periods after EN} -body {
    settle::run_length 200000
} -result {0.0001001 4.16667e-09}

test settle-prediction-missing {a current off the predicted grid fails} -body {
    settle::predicted [file join $settle_test::root views cco_predict.tcl] tt 27 3e-7
} -returnCodes error -match glob -result {*has no prediction at 3e-07 A}

# Check that the ladder bench refuses what it cannot run
proc settle_test::ladder {args} {
    variable root
    set code [catch {exec [info nameofexecutable] [file join $root bench iin_capacity.tcl] {*}$args 2>@1} message]
    return [list $code [lindex [split $message \n] 0]]
}

test settle-ladder-missing-netlist {the ladder bench fails on a netlist it cannot read} -body {
    settle_test::ladder /nonexistent/cco.spice
} -result {1 {iin_capacity: cannot read the netlist /nonexistent/cco.spice}}

test settle-ladder-garbled-capacitance {the ladder bench fails on a capacitance that is not a number} -body {
    settle_test::ladder -capacitances {5e-12 5p}
} -result {1 {iin_capacity: "5p" is not a number}}

test settle-ladder-missing-prediction {the ladder bench fails without a prediction table} -body {
    settle_test::ladder -predict /nonexistent/cco_predict.tcl -corners tt -temperatures 27
} -match glob -result {1 {iin_capacity: cannot read the prediction: *}}

::tcltest::cleanupTests
