# Top bench count figure tests
package require tcltest
namespace import ::tcltest::test

namespace eval window_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch /tmp/riot-tests-[pid]-window
}
source [file join $window_test::root lib riot edges.tcl]
source [file join $window_test::root lib riot window.tcl]
puts "window.test: count figures of the top bench on hand-made runs"

# List evenly spaced times from a first one, up to a last one
proc window_test::times {first period last} {
    set times {}
    for {set index 0} {$first + $index * $period <= $last + 1e-15} {incr index} {
        lappend times [expr {$first + $index * $period}]
    }
    return $times
}

# Build a record of a run from its rising edges and final levels
#
# Every node falls half way to its next rise, and DONE and the word bits
# keep the levels given. The clock rises every 12 us from 5 us and the CCO
# every 0.25 us from 1.05 us unless told otherwise, so the window from
# 17 to 29 us and the steady periods from 29 to 41 us hold 48 CCO periods.
proc window_test::run {args} {
    set options [dict create -vdd 1.2 -en {1e-6} -clock [times 5e-6 12e-6 53e-6] \
        -cco [times 1.05e-6 0.25e-6 48e-6] -done {29.3e-6} -word 48 -done_final 1.2 -timeout {} -bits 8]
    dict for {key value} $args {
        dict set options $key $value
    }
    set vdd [dict get $options -vdd]
    set record [dict create vdd $vdd end 60e-6 edges {} final {}]
    foreach {name key} {en -en clk_out -clock cco_out -cco} {
        set edges {}
        set rises [dict get $options $key]
        foreach time $rises next [concat [lrange $rises 1 end] {{}}] {
            lappend edges [list rise $time]
            if {$next ne ""} {
                lappend edges [list fall [expr {($time + $next) / 2.0}]]
            }
        }
        dict set record edges $name $edges
        dict set record final $name $vdd
    }
    dict set record edges done [lmap time [dict get $options -done] {list rise $time}]
    dict set record final done [dict get $options -done_final]
    dict set record edges timeout [lmap time [dict get $options -timeout] {list rise $time}]
    dict set record final timeout [expr {[llength [dict get $options -timeout]] ? $vdd : 0.0}]
    for {set bit 0} {$bit < [dict get $options -bits]} {incr bit} {
        set high [expr {([dict get $options -word] >> $bit) & 1}]
        dict set record edges word$bit {}
        dict set record final word$bit [expr {$high ? $vdd : 0.0}]
    }
    return $record
}

# Round every figure for comparison
proc window_test::rounded {figures names} {
    return [lmap name $names {format %.4f [dict get $figures $name]}]
}

file delete -force $window_test::scratch
file mkdir $window_test::scratch

# Counts of a steady run
test window-steady {a steady run of 48 CCO periods a window reads no error} -body {
    set figures [riot::window::figures [window_test::run] 1 8]
    window_test::rounded $figures {first_count_error_lsb count_error_lsb startup_error_lsb steady_count window_count frequency_count f_cco_mhz f_clk_khz}
} -result {0.0000 0.0000 0.0000 48.0000 48.0000 48.0000 4.0000 83.3333}

test window-word-high {a word one above the steady count reads 1 LSB on both rows} -body {
    set figures [riot::window::figures [window_test::run -word 49] 1 8]
    window_test::rounded $figures {first_count_error_lsb count_error_lsb}
} -result {1.0000 1.0000}

test window-word-low {a word two below the steady count reads 2 LSB on both rows} -body {
    set figures [riot::window::figures [window_test::run -word 46] 1 8]
    window_test::rounded $figures {first_count_error_lsb count_error_lsb}
} -result {2.0000 2.0000}

test window-fraction {a window of 47.5 CCO periods reads half an LSB against a word of 48} -body {
    set period [expr {12e-6 / 47.5}]
    set figures [riot::window::figures [window_test::run -cco [window_test::times 1.05e-6 $period 48e-6]] 1 8]
    window_test::rounded $figures {first_count_error_lsb count_error_lsb steady_count}
} -result {0.5000 0.5000 47.5000}

# Start-up error in both senses
test window-startup-slow {a CCO that gives 47 periods in the window and 48 after reads 1 LSB} -body {
    set period [expr {12e-6 / 47}]
    set slow [window_test::times [expr {17e-6 - 60 * $period}] $period 29e-6]
    set steady [window_test::times [expr {[lindex $slow end] + 0.25e-6}] 0.25e-6 48e-6]
    set figures [riot::window::figures [window_test::run -cco [concat $slow $steady]] 1 8]
    window_test::rounded $figures {startup_error_lsb window_count steady_count}
} -result {1.0000 47.0000 48.0000}

test window-startup-fast {a CCO that gives 50 periods in the window and 48 after reads 2 LSB} -body {
    set period [expr {12e-6 / 50}]
    set fast [window_test::times [expr {17e-6 - 60 * $period}] $period 29e-6]
    set steady [window_test::times [expr {[lindex $fast end] + 0.25e-6}] 0.25e-6 48e-6]
    set figures [riot::window::figures [window_test::run -cco [concat $fast $steady]] 1 8]
    window_test::rounded $figures {startup_error_lsb window_count steady_count}
} -result {2.0000 50.0000 48.0000}

# Low end of the range
test window-low-end {a CCO of 200 kHz gives the frequency count from the edges inside the window} -body {
    set figures [riot::window::figures [window_test::run -cco [window_test::times 3e-6 5e-6 48e-6] -word 2] 1 8]
    window_test::rounded $figures {frequency_count window_count steady_count count_error_lsb}
} -result {2.4000 2.4000 2.4000 0.4000}

test window-single-edge {one CCO edge inside the window takes the nearest edges on either side} -body {
    set figures [riot::window::figures [window_test::run -cco [window_test::times 9e-6 11e-6 53e-6] -word 1] 1 8]
    window_test::rounded $figures {frequency_count f_cco_mhz}
} -result {1.0909 0.0909}

test window-no-edge {no CCO edge inside the window still takes the nearest ones} -body {
    set figures [riot::window::figures [window_test::run -cco {16e-6 30e-6 44e-6} -word 0] 1 8]
    window_test::rounded $figures {frequency_count window_count}
} -result {0.8571 0.8571}

# Windows of more than one clock period
test window-two-periods {at M = 2 the window runs from r2 to r4 and the steady periods from r4 to r6} -body {
    set run [window_test::run -clock [window_test::times 5e-6 12e-6 77e-6] -cco [window_test::times 1.05e-6 0.25e-6 72e-6] -done {41.3e-6} -word 96]
    set figures [riot::window::figures $run 2 8]
    window_test::rounded $figures {steady_count window_count frequency_count first_count_error_lsb}
} -result {96.0000 96.0000 96.0000 0.0000}

# DONE and the word
test window-timeout {DONE raised by the timeout is reported} -body {
    dict get [riot::window::figures [window_test::run -timeout {29.2e-6}] 1 8] done_by_timeout
} -result 1

test window-timeout-later {a timeout that rises after DONE is not DONE's cause} -body {
    dict get [riot::window::figures [window_test::run -timeout {77e-6}] 1 8] done_by_timeout
} -result 0

test window-timeout-missing {a run without the timeout flip-flop fails} -body {
    set run [window_test::run]
    dict unset run edges timeout
    riot::window::figures $run 1 8
} -returnCodes error -result {the run has no node timeout}

test window-done-time {DONE's rise time is reported in microseconds} -body {
    format %.4f [dict get [riot::window::figures [window_test::run] 1 8] done_us]
} -result 29.3000

test window-no-done {a run whose DONE never rises fails} -body {
    riot::window::figures [window_test::run -done {}] 1 8
} -returnCodes error -result {DONE does not rise after EN}

test window-done-before-en {a DONE that rises only before EN fails} -body {
    riot::window::figures [window_test::run -done {0.5e-6}] 1 8
} -returnCodes error -result {DONE does not rise after EN}

test window-done-low {a DONE that has fallen again by the end fails} -body {
    riot::window::figures [window_test::run -done_final 0.2] 1 8
} -returnCodes error -result {DONE ends at 0.200 V, not high}

test window-done-just-high {a DONE just above 90% of the supply at the end passes} -body {
    dict get [riot::window::figures [window_test::run -done_final 1.081] 1 8] word
} -result 48

test window-done-just-low {a DONE just below 90% of the supply at the end fails} -body {
    riot::window::figures [window_test::run -done_final 1.079] 1 8
} -returnCodes error -result {DONE ends at 1.079 V, not high}

test window-word-moves {a word bit that moves after DONE fails} -body {
    set run [window_test::run]
    dict set run edges word0 {{rise 30e-6} {fall 31e-6}}
    riot::window::figures $run 1 8
} -returnCodes error -match glob -result {word0 moves at 3e-05 s, after DONE rose at 2.93e-05 s}

test window-word-before-done {a word bit that moves before DONE passes} -body {
    set run [window_test::run]
    dict set run edges word0 {{rise 20e-6} {fall 21e-6}}
    dict get [riot::window::figures $run 1 8] word
} -result 48

test window-bit-between {a bit between the rails at the end fails} -body {
    set run [window_test::run]
    dict set run final word3 0.6
    riot::window::figures $run 1 8
} -returnCodes error -result {word3 ends at 0.600 V, between the rails of a 1.2 V supply}

test window-bit-just-low {a low bit just inside a tenth of the supply reads 0} -body {
    set run [window_test::run -word 0]
    dict set run final word2 0.119
    dict get [riot::window::figures $run 1 8] word
} -result 0

test window-bit-just-past {a low bit just past a tenth of the supply fails} -body {
    set run [window_test::run -word 0]
    dict set run final word2 0.121
    riot::window::figures $run 1 8
} -returnCodes error -result {word2 ends at 0.121 V, between the rails of a 1.2 V supply}

test window-full-scale {a saturated word of 255 fails} -body {
    riot::window::figures [window_test::run -word 255] 1 8
} -returnCodes error -result {the word is saturated at 255}

test window-below-full-scale {a word of 254 is read as it is} -body {
    dict get [riot::window::figures [window_test::run -word 254] 1 8] first_count_error_lsb
} -result 206.0

test window-done-drops {a DONE that falls after it rose fails} -body {
    set run [window_test::run]
    dict set run edges done {{rise 29.3e-6} {fall 30e-6} {rise 31e-6}}
    riot::window::figures $run 1 8
} -returnCodes error -result {DONE falls at 3e-05 s, after it rose at 2.93e-05 s}

test window-word-late {a word bit that settles less than half a CCO period before DONE fails} -body {
    set run [window_test::run]
    dict set run edges word4 {{rise 29.2e-6}}
    riot::window::figures $run 1 8
} -returnCodes error -result {word4 moves at 2.92e-05 s, less than half a CCO period before DONE rose at 2.93e-05 s}

test window-word-settled {a word bit that settles just over half a CCO period before DONE passes} -body {
    set run [window_test::run]
    dict set run edges word4 {{rise 29.17e-6}}
    dict get [riot::window::figures $run 1 8] word
} -result 48

test window-own-supply {the word is read at the run's own supply of 1.1 V} -body {
    set run [window_test::run -vdd 1.1 -done_final 1.1]
    dict get [riot::window::figures $run 1 8] word
} -result 48

# Missing or garbled parts of a run
test window-few-clock {a run that ends before the steady periods fails} -body {
    riot::window::figures [window_test::run -clock [window_test::times 5e-6 12e-6 29e-6]] 1 8
} -returnCodes error -result {CLK_OUT rises 3 times after EN, fewer than the 4 that the window and the steady periods need}

test window-clock-before-en {clock rises before EN are not counted} -body {
    set clock [concat {0.5e-6} [window_test::times 5e-6 12e-6 29e-6]]
    riot::window::figures [window_test::run -clock $clock] 1 8
} -returnCodes error -result {CLK_OUT rises 3 times after EN, fewer than the 4 that the window and the steady periods need}

test window-cco-short {a CCO that stops before the end of the steady periods fails} -body {
    riot::window::figures [window_test::run -cco [window_test::times 1.05e-6 0.25e-6 35e-6]] 1 8
} -returnCodes error -match glob -result {the time 4.1e-05 s lies outside the rising edges from 1.05e-06 to 3.48e-05 s}

test window-cco-missing {a run without the CCO output fails} -body {
    set run [window_test::run]
    dict unset run edges cco_out
    riot::window::figures $run 1 8
} -returnCodes error -result {the run has no node cco_out}

test window-en-twice {EN that rises twice fails} -body {
    riot::window::figures [window_test::run -en {1e-6 2e-6}] 1 8
} -returnCodes error -result {EN rises 2 times in the run, not once}

test window-periods-garbled {a window count that is not a positive integer fails} -body {
    riot::window::figures [window_test::run] 1.5 8
} -returnCodes error -result {the window must be a positive count of clock periods, not "1.5"}

test window-phase-before {a time before the first edge has no count} -body {
    riot::window::phase {1e-6 2e-6 3e-6} 0.5e-6
} -returnCodes error -result {the time 5e-07 s lies outside the rising edges from 1e-06 to 3e-06 s}

test window-phase-between {the count between two edges is interpolated} -body {
    format %.3f [riot::window::phase {1e-6 2e-6 4e-6} 3e-6]
} -result 1.500

# Post script on a written waveform file
proc window_test::waveform {path rows} {
    set channel [open $path w]
    puts $channel [format "%-16s" time][join [lmap name {v(vdd) v(en) v(clk_out) v(cco_out) v(done) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(xro.timeout)} {format %-16s $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %-16.8e $value}] ""]
    }
    close $channel
}

# Write the samples of a run: the clock every 12 us and the CCO every 0.25 us
proc window_test::samples {word} {
    set rows {}
    for {set step 0} {$step <= 4400} {incr step} {
        set time [expr {$step * 0.0125e-6}]
        set en [expr {$time >= 1e-6 ? 1.2 : 0.0}]
        set clock [expr {$time >= 5e-6 && fmod($time - 5e-6 + 1e-12, 12e-6) < 6e-6 ? 1.2 : 0.0}]
        set cco [expr {$time >= 1.05e-6 && fmod($time - 1.05e-6 + 1e-12, 0.25e-6) < 0.125e-6 ? 1.2 : 0.0}]
        set done [expr {$time >= 29.3e-6 ? 1.2 : 0.0}]
        set row [list $time 1.2 $en $clock $cco $done]
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend row [expr {$time >= 29e-6 && (($word >> $bit) & 1) ? 1.2 : 0.0}]
        }
        lappend row 0.0
        lappend rows $row
    }
    return $rows
}

proc window_test::post {folder} {
    variable root
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root bench top_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test window-post-run {the post script prints the figures of a written run} -body {
    set folder [file join $window_test::scratch post]
    file mkdir $folder
    window_test::waveform [file join $folder edges.txt] [window_test::samples 48]
    lassign [window_test::post $folder] status output
    list $status [lsearch -inline -glob [split $output \n] first_count_error_lsb*] [lsearch -inline -glob [split $output \n] word*]
} -result {0 {first_count_error_lsb = 0.0000} {word = 48}}

test window-post-garbled {the post script fails on a garbled waveform file} -body {
    set folder [file join $window_test::scratch garbled]
    file mkdir $folder
    window_test::waveform [file join $folder edges.txt] [window_test::samples 48]
    set channel [open [file join $folder edges.txt] a]
    puts $channel "4.0e-05 1.2 x"
    close $channel
    window_test::post $folder
} -match glob -result {1 {top_post: *edges.txt line 4403: 3 values where the header names 15}}

test window-post-missing {the post script fails without a waveform file} -body {
    set folder [file join $window_test::scratch missing]
    file mkdir $folder
    window_test::post $folder
} -match glob -result {1 {top_post: cannot read the waveform file */missing/edges.txt}}

test window-post-no-supply {the post script fails on a run without its supply vector} -body {
    set folder [file join $window_test::scratch nosupply]
    file mkdir $folder
    set channel [open [file join $folder edges.txt] w]
    puts $channel "time v(en)"
    puts $channel "0 0"
    puts $channel "1e-6 1.2"
    close $channel
    window_test::post $folder
} -result {1 {top_post: the run wrote no supply vector}}

file delete -force $window_test::scratch
::tcltest::cleanupTests
