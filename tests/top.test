# Top bench against separate runs and the sizer
package require tcltest
namespace import ::tcltest::test

namespace eval top_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases top]
    variable scratch /tmp/riot-tests-[pid]-top

    # Largest share that the top run's counts may differ from the others
    variable tolerance 0.03
}
source [file join $top_test::root lib riot edges.tcl]
source [file join $top_test::root lib riot window.tcl]
puts "top.test: the top run at tt and 27 C against the CCO sweep, the clock bench and the sizer"

proc top_test::fail {message} {
    return -code error -errorcode {RIOT TOP TEST} $message
}

proc top_test::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Take one point's frequency from the sweep's echo lines
proc top_test::sweep_frequency {path current} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^sweep_point\s+(\S+)\s+(\S+)\s*$} $line -> point frequency]} {
            continue
        }
        if {![string is double -strict $point] || ![string is double -strict $frequency]} {
            fail "$path: cannot read \"$line\""
        }
        if {abs($point - $current) <= 1e-6 * $current} {
            lappend found $frequency
        }
    }
    if {[llength $found] != 1} {
        fail "$path gives [llength $found] sweep points at $current A, not one"
    }
    return [expr {double([lindex $found 0])}]
}

# Take the clock frequency from the clock bench's output
proc top_test::clock_frequency {path} {
    if {![regexp {freq_khz=([^,\s]+)} [read_text $path] -> frequency] || ![string is double -strict $frequency]} {
        fail "$path gives no clock frequency"
    }
    return [expr {1e3 * $frequency}]
}

# Take the sizer's predicted 5 uA window count at one crossing of views/readout_sizes.txt
proc top_test::predicted_count {path vdd corner temperature} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 2] eq [list $vdd $corner $temperature]} {
            return [lindex $words 3]
        }
    }
    fail "$path has no count at $vdd V, $corner, $temperature C"
}

# Compare two counts within the tolerance
proc top_test::agree {value expected} {
    variable tolerance
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%.4f is not within %.0f%% of %.4f" $value [expr {100 * $tolerance}] $expected]
}

proc top_test::figures {} {
    variable cases
    return [riot::window::figures [riot::edges::read_record [file join $cases top_tt.rec]] 1 8]
}

proc top_test::separate_count {} {
    variable cases
    set cco [sweep_frequency [file join $cases cco_sweep_tt.txt] 5e-6]
    set clock [clock_frequency [file join $cases clock_tt.txt]]
    return [expr {$cco / $clock}]
}

file delete -force $top_test::scratch
file mkdir $top_test::scratch

# Counts of the top run against the separate runs and the sizer
test top-frequency-count {the count from the frequencies in the top run agrees with the CCO sweep over the clock bench} -body {
    top_test::agree [dict get [top_test::figures] frequency_count] [top_test::separate_count]
} -result ok

test top-word-predicted {the top run's word agrees with the sizer's predicted count} -body {
    top_test::agree [dict get [top_test::figures] word] \
        [top_test::predicted_count [file join $top_test::root views readout_sizes.txt] 1.2 tt 27]
} -result ok

test top-separate-count {the CCO sweep's 5 uA point over the clock bench gives 47.71} -body {
    format %.2f [top_test::separate_count]
} -result 47.71

# The comparisons catch a factor of 2 and a window one period long
test top-factor-two {a frequency count of twice the separate runs' count does not agree} -body {
    top_test::agree [expr {2 * [dict get [top_test::figures] frequency_count]}] [top_test::separate_count]
} -match glob -result {* is not within 3% of 47.7*}

test top-window-long {a word from a window one clock period long does not agree with the sizer} -body {
    top_test::agree [expr {2 * [dict get [top_test::figures] word]}] 47.5
} -result {96.0000 is not within 3% of 47.5000}

test top-just-inside {a count 2.9% high agrees} -body {
    top_test::agree 48.877 47.5
} -result ok

test top-just-outside {a count 3.1% low does not agree} -body {
    top_test::agree 46.0275 47.5
} -result {46.0275 is not within 3% of 47.5000}

# Missing or garbled inputs
test top-sweep-missing-point {a sweep without the 5 uA point fails} -body {
    set path [file join $top_test::scratch sweep.txt]
    set channel [open $path w]
    puts $channel "sweep_point 2e-07 161464"
    close $channel
    top_test::sweep_frequency $path 5e-6
} -returnCodes error -match glob -result {*sweep.txt gives 0 sweep points at 5e-6 A, not one}

test top-sweep-garbled {a garbled sweep line fails} -body {
    set path [file join $top_test::scratch garbled.txt]
    set channel [open $path w]
    puts $channel "sweep_point 5e-06 3.9x6E+06"
    close $channel
    top_test::sweep_frequency $path 5e-6
} -returnCodes error -match glob -result {*garbled.txt: cannot read "sweep_point 5e-06 3.9x6E+06"}

test top-clock-missing {a clock output without its frequency fails} -body {
    set path [file join $top_test::scratch clock.txt]
    set channel [open $path w]
    puts $channel "clock tt temp=27.0: clock_first=3.672e-05"
    close $channel
    top_test::clock_frequency $path
} -returnCodes error -match glob -result {*clock.txt gives no clock frequency}

test top-record-missing {a missing record fails} -body {
    riot::edges::read_record [file join $top_test::scratch absent.rec]
} -returnCodes error -match glob -result {cannot read the edge record *absent.rec}

file delete -force $top_test::scratch
::tcltest::cleanupTests
