# Count figures of a top bench run
namespace eval riot::window {
    # Time after EN rises from which the readout must be cleared
    variable settle 25e-9
}

proc riot::window::fail {message} {
    return -code error -errorcode {RIOT WINDOW} $message
}

# List the rising edge times of one node of a record
proc riot::window::rises {record name} {
    if {![dict exists $record edges $name]} {
        fail "the run has no node $name"
    }
    set times {}
    foreach edge [dict get $record edges $name] {
        lassign $edge sense time
        if {$sense eq "rise"} {
            lappend times $time
        }
    }
    return $times
}

# Give the real-valued count of rising edges up to a time
#
# The edge index is interpolated linearly between the rising edges on
# either side, so the difference at two times is the count of periods
# between them with its fractions. A time before the first or after the
# last edge has no such count.
proc riot::window::phase {rises time} {
    if {[llength $rises] < 2} {
        fail "[llength $rises] rising edges are too few to count periods"
    }
    if {$time < [lindex $rises 0] || $time > [lindex $rises end]} {
        fail [format "the time %.6g s lies outside the rising edges from %.6g to %.6g s" \
            $time [lindex $rises 0] [lindex $rises end]]
    }
    set index 0
    while {[lindex $rises $index+1] < $time} {
        incr index
    }
    set before [lindex $rises $index]
    set after [lindex $rises $index+1]
    return [expr {$index + ($time - $before) / ($after - $before)}]
}

# Measure a frequency over the rising edges inside a window
#
# With fewer than two edges inside, as at the low end of the range, the
# nearest edge on either side of the window is taken as well.
proc riot::window::frequency {rises from to} {
    if {!($to > $from)} {
        fail [format "the window from %.6g to %.6g s is empty" $from $to]
    }
    set inside [lmap time $rises {if {$time < $from || $time > $to} continue; set time}]
    if {[llength $inside] < 2} {
        set before [lmap time $rises {if {$time >= $from} continue; set time}]
        set after [lmap time $rises {if {$time <= $to} continue; set time}]
        if {![llength $before] || ![llength $after]} {
            fail [format "%d rising edges lie inside the window from %.6g to %.6g s and none on one side of it" \
                [llength $inside] $from $to]
        }
        set inside [concat [lindex $before end] $inside [lindex $after 0]]
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Work out the count figures of one run
#
# The gate opens on the second clock rise after EN and closes M rises
# later. The steady count is the real-valued count of CCO periods over the
# next M clock periods, and the frequency count is M times the CCO
# frequency over the clock frequency, both measured inside the window.
# DONE must rise after EN and stay high, and the word must have settled
# half a CCO period before it rises and must not be saturated. The timeout
# raised DONE when the timeout flip-flop rose first.
proc riot::window::figures {record periods width} {
    variable settle
    if {![string is integer -strict $periods] || $periods < 1} {
        fail "the window must be a positive count of clock periods, not \"$periods\""
    }
    set enable [rises $record en]
    if {[llength $enable] != 1} {
        fail "EN rises [llength $enable] times in the run, not once"
    }
    set from [expr {[lindex $enable 0] + $settle}]

    # Clock edges of the window and of the steady periods after it
    set clock [lmap time [rises $record clk_out] {if {$time <= $from} continue; set time}]
    set needed [expr {2 + 2 * $periods}]
    if {[llength $clock] < $needed} {
        fail "CLK_OUT rises [llength $clock] times after EN, fewer than the $needed that the window and the steady periods need"
    }
    set open [lindex $clock 1]
    set close [lindex $clock [expr {1 + $periods}]]
    set end [lindex $clock [expr {1 + 2 * $periods}]]

    # DONE and its cause
    set done [lmap time [rises $record done] {if {$time <= $from} continue; set time}]
    if {![llength $done]} {
        fail "DONE does not rise after EN"
    }
    set done_at [lindex $done 0]
    set vdd [dict get $record vdd]
    foreach edge [dict get $record edges done] {
        lassign $edge sense time
        if {$sense eq "fall" && $time > $done_at} {
            fail [format "DONE falls at %.6g s, after it rose at %.6g s" $time $done_at]
        }
    }
    if {[dict get $record final done] < 0.9 * $vdd} {
        fail [format "DONE ends at %.3f V, not high" [dict get $record final done]]
    }
    set timeout [lmap time [rises $record timeout] {if {$time <= $from || $time > $done_at} continue; set time}]
    set timeout [expr {[llength $timeout] > 0}]

    # Read the word, which must have settled half a CCO period before DONE
    set cco [rises $record cco_out]
    set cco_frequency [frequency $cco $open $close]
    set word [riot::edges::word $record $width]
    if {$word == (1 << $width) - 1} {
        fail "the word is saturated at [expr {(1 << $width) - 1}]"
    }
    set settled [expr {$done_at - 0.5 / $cco_frequency}]
    for {set bit 0} {$bit < $width} {incr bit} {
        foreach edge [dict get $record edges word$bit] {
            set time [lindex $edge 1]
            if {$time > $done_at} {
                fail [format "word%d moves at %.6g s, after DONE rose at %.6g s" $bit $time $done_at]
            }
            if {$time > $settled} {
                fail [format "word%d moves at %.6g s, less than half a CCO period before DONE rose at %.6g s" $bit $time $done_at]
            }
        }
    }

    # Real-valued counts and the frequencies inside the window
    set window_count [expr {[phase $cco $close] - [phase $cco $open]}]
    set steady_count [expr {[phase $cco $end] - [phase $cco $close]}]
    set clock_frequency [expr {$periods / ($close - $open)}]
    set frequency_count [expr {$periods * $cco_frequency / $clock_frequency}]

    return [dict create \
        first_count_error_lsb [expr {abs($word - $steady_count)}] \
        count_error_lsb [expr {abs($word - $frequency_count)}] \
        startup_error_lsb [expr {abs($window_count - $steady_count)}] \
        word $word steady_count $steady_count window_count $window_count frequency_count $frequency_count \
        f_cco_mhz [expr {$cco_frequency / 1e6}] f_clk_khz [expr {$clock_frequency / 1e3}] \
        done_us [expr {$done_at * 1e6}] done_by_timeout $timeout]
}

# Print the figures as the bench reports them
proc riot::window::format_figures {figures} {
    set lines {}
    foreach {name format} {
        first_count_error_lsb %.4f count_error_lsb %.4f startup_error_lsb %.4f word %d
        steady_count %.4f window_count %.4f frequency_count %.4f
        f_cco_mhz %.6f f_clk_khz %.5f done_us %.4f done_by_timeout %d
    } {
        lappend lines "$name = [format $format [dict get $figures $name]]"
    }
    return [join $lines \n]
}
