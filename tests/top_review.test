# Top bench review tests
package require tcltest
namespace import ::tcltest::test

namespace eval top_review_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch /tmp/riot-tests-[pid]-top-review
    variable userinit [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [list $::env(SPICE_USERINIT_DIR)] : {}}]
}
source [file join $top_review_test::root lib riot edges.tcl]
source [file join $top_review_test::root lib riot window.tcl]
source [file join $top_review_test::root bench ngspice.tcl]
puts "top_review.test: the top bench's figures and its deck's control section on hand-made runs"

# List evenly spaced times from a first one up to a last one
proc top_review_test::times {first period last} {
    set times {}
    for {set index 0} {$first + $index * $period <= $last * (1 + 1e-12)} {incr index} {
        lappend times [expr {$first + $index * $period}]
    }
    return $times
}

# Give each rise a fall half way to the next rise
proc top_review_test::pulses {rises} {
    set edges {}
    foreach time $rises next [lrange $rises 1 end] {
        lappend edges [list rise $time]
        if {$next ne ""} {
            lappend edges [list fall [expr {($time + $next) / 2.0}]]
        }
    }
    return $edges
}

# Build a record of a run at M = 1
#
# The clock rises every 12 us from 5 us, so the window runs from 17 to
# 29 us and the steady periods from 29 to 41 us, and the CCO rises every
# 0.25 us from 1.05 us. DONE and the timeout take lists of edges, and the
# high bits of the word rise at one time.
proc top_review_test::run {args} {
    set options [dict create -vdd 1.2 -clock [times 5e-6 12e-6 53e-6] -cco [times 1.05e-6 0.25e-6 48e-6] \
        -done {{rise 29.3e-6}} -done_final {} -word 48 -word_at 29.05e-6 -timeout {} -bits 8]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set vdd [dict get $options -vdd]
    set record [dict create vdd $vdd end 60e-6 edges {} final {}]
    dict set record edges en {{rise 1.005e-6}}
    dict set record edges clk_out [pulses [dict get $options -clock]]
    dict set record edges cco_out [pulses [dict get $options -cco]]
    foreach name {en clk_out cco_out} {
        dict set record final $name $vdd
    }

    # Take the last level of DONE and the timeout from their last edges
    foreach {name key} {done -done timeout -timeout} {
        set edges [dict get $options $key]
        dict set record edges $name $edges
        dict set record final $name [expr {[lindex $edges end 0] eq "rise" ? $vdd : 0.0}]
    }
    if {[dict get $options -done_final] ne ""} {
        dict set record final done [dict get $options -done_final]
    }

    for {set bit 0} {$bit < [dict get $options -bits]} {incr bit} {
        set high [expr {([dict get $options -word] >> $bit) & 1}]
        dict set record edges word$bit [expr {$high ? [list [list rise [dict get $options -word_at]]] : {}}]
        dict set record final word$bit [expr {$high ? $vdd : 0.0}]
    }
    return $record
}

# Round figures for comparison
proc top_review_test::rounded {figures names} {
    return [lmap name $names {format %.4f [dict get $figures $name]}]
}

# Write a PWL source from level changes, each taking 1 ns
proc top_review_test::pwl {start changes} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        lappend points $time $level [expr {$time + 1e-9}] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Turn rise times into level changes of a square wave
proc top_review_test::square {rises vdd} {
    set changes {}
    foreach time $rises next [lrange $rises 1 end] {
        lappend changes $time $vdd
        if {$next ne ""} {
            lappend changes [expr {($time + $next) / 2.0}] 0
        }
    }
    return $changes
}

# Write a stand-in of a committed top deck and run it in ngspice
#
# The pair and the readout are replaced by PWL sources for CLK_OUT,
# CCO_OUT, DONE, the word and the timeout flip-flop, so that the deck's own
# control section runs in seconds. CLK_OUT is high until 2 us, as it is
# while EN is low. The largest step is raised to 10 ns, because the PWL
# corners are breakpoints and the post script reads every timepoint.
proc top_review_test::stand_in {name deck args} {
    variable root
    variable scratch
    set options [dict create -vdd 1.2 -clock [times 5e-6 12e-6 200e-6] -cco [times 1.05e-6 0.25e-6 300e-6] \
        -done 29.3e-6 -done_high_at_start 0 -timeout {} -word 48 -word_at 29.05e-6]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set vdd [dict get $options -vdd]

    # Level changes of every stand-in source
    set clock [pwl $vdd [concat 2e-6 0 [square [dict get $options -clock] $vdd]]]
    set cco [pwl 0 [square [dict get $options -cco] $vdd]]
    set changes {}
    set start 0
    if {[dict get $options -done_high_at_start]} {
        set start $vdd
        lappend changes 1.02e-6 0
    }
    foreach time [dict get $options -done] {
        lappend changes $time $vdd
    }
    set done [pwl $start $changes]
    set timeout [pwl 0 [join [lmap time [dict get $options -timeout] {list $time $vdd}]]]

    # Replace the two instances, keeping every other line of the deck
    set channel [open [file join $root views $deck]]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string trimright $text] \n] {
        switch -glob -- $line {
            {XDUT *} {
                lappend lines "VCLK clk_out 0 $clock" "VCCO cco_out 0 $cco"
            }
            {XRO *} {
                lappend lines $line ".subckt readout VDD VSS EN CLK CCO DONE WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7"
                lappend lines "VDONE DONE VSS $done" "VTIMEOUT timeout VSS $timeout"
                for {set bit 0} {$bit < 8} {incr bit} {
                    set changes {}
                    if {([dict get $options -word] >> $bit) & 1} {
                        set changes [list [dict get $options -word_at] $vdd]
                    }
                    lappend lines "VWORD$bit WORD$bit VSS [pwl 0 $changes]"
                }
                lappend lines .ends
            }
            {ISINK *} - {CIIN *} {}
            {tran *} {
                regsub {^tran \S+ (\S+) 0 \S+$} $line {tran 1e-08 \1 0 1e-08} line
                lappend lines $line
            }
            {VDD *} {
                lappend lines $line ".param vdd=$vdd"
            }
            default {
                lappend lines $line
            }
        }
    }

    # Run it with the project's ngspice settings
    set folder [file join $scratch $name]
    file mkdir $folder
    bench::write_file [file join $folder deck.sp] [join $lines \n]\n
    bench::write_file [file join $folder .spiceinit] $bench::settings
    set result [dict get [bench::run_all [list [list $name $folder]] 1 "    ngspice"] $name]
    return [list $folder {*}$result]
}

# Run the post script on a run folder: its exit status and its output
proc top_review_test::post {folder} {
    variable root
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root bench top_post.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Read the name = value lines that the post script prints
proc top_review_test::printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Give the last time point of a written run
proc top_review_test::last_time {folder} {
    set channel [open [file join $folder edges.txt]]
    set last ""
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    close $channel
    return [lindex $last 0]
}

# List the figures of every spec row in the project's sign-off files
proc top_review_test::row_figures {} {
    variable root
    set rows {}
    foreach path [lsort [glob -directory [file join $root signoff] *.toml]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
            regexp {^(.*?)(\n\[\[|$)} $block -> block
            if {[regexp {(?n)^figure\s*=\s*"([^"]+)"} $block -> figure]} {
                set limit ""
                regexp {(?n)^max\s*=\s*(\S+)} $block -> limit
                lappend rows [list $figure $limit]
            }
        }
    }
    return $rows
}

file delete -force $top_review_test::scratch
file mkdir $top_review_test::scratch

# CCO edges on the gate's clock edges
test top-review-edge-on-gate {CCO edges exactly on r2 and r3 give a window of 48 and 1 LSB for a word of 49} -body {
    set cco [top_review_test::times 1e-6 0.25e-6 48e-6]
    set steady [riot::window::figures [top_review_test::run -cco $cco] 1 8]
    set high [riot::window::figures [top_review_test::run -cco $cco -word 49] 1 8]
    concat [top_review_test::rounded $steady {window_count frequency_count first_count_error_lsb}] \
        [top_review_test::rounded $high {first_count_error_lsb count_error_lsb}]
} -result {48.0000 48.0000 0.0000 1.0000 1.0000}

test top-review-edge-across-open {a CCO edge moved from 1 ps before r2 to 1 ps after it changes no count by 1e-5} -body {
    set counts {}
    foreach shift {-1e-12 1e-12} {
        set cco [top_review_test::times [expr {1e-6 + $shift}] 0.25e-6 48e-6]
        set figures [riot::window::figures [top_review_test::run -cco $cco] 1 8]
        lappend counts [dict get $figures window_count] [dict get $figures steady_count] [dict get $figures frequency_count]
    }
    lassign $counts window_a steady_a frequency_a window_b steady_b frequency_b
    expr {abs($window_a - $window_b) < 1e-5 && abs($steady_a - $steady_b) < 1e-5 && abs($frequency_a - $frequency_b) < 1e-5}
} -result 1

test top-review-edge-on-close {a CCO edge exactly on r3 with 47.5 periods in the window reads half an LSB} -body {
    set period [expr {12e-6 / 47.5}]
    set cco [lmap index [top_review_test::times -110 1 75] {expr {29e-6 + $index * $period}}]
    set figures [riot::window::figures [top_review_test::run -cco $cco] 1 8]
    top_review_test::rounded $figures {window_count steady_count count_error_lsb}
} -result {47.5000 47.5000 0.5000}

# Full scale and saturation
test top-review-below-full-scale {a word of 254 against a count of 254.4 reads 0.4 LSB} -body {
    set period [expr {12e-6 / 254.4}]
    set cco [top_review_test::times 1.05e-6 $period 48e-6]
    set figures [riot::window::figures [top_review_test::run -cco $cco -word 254] 1 8]
    top_review_test::rounded $figures {count_error_lsb first_count_error_lsb}
} -result {0.4000 0.4000}

test top-review-saturated-far {a saturated word of 255 against a count of 256.5 fails} -body {
    set period [expr {12e-6 / 256.5}]
    set cco [top_review_test::times 1.05e-6 $period 48e-6]
    riot::window::figures [top_review_test::run -cco $cco -word 255] 1 8
} -returnCodes error -result {the word is saturated at 255}

test top-review-full-scale {a word of 255 against a count of 255.4 fails, since the word must stay below 2^W - 1} -body {
    set period [expr {12e-6 / 255.4}]
    set cco [top_review_test::times 1.05e-6 $period 48e-6]
    riot::window::figures [top_review_test::run -cco $cco -word 255] 1 8
} -returnCodes error -match glob -result {*255*}

# DONE from the timeout
test top-review-stall-in-window {a CCO that stops inside the window, with DONE from the timeout, fails} -body {
    set cco [top_review_test::times 1.05e-6 0.25e-6 23e-6]
    riot::window::figures [top_review_test::run -cco $cco -done {{rise 77.01e-6}} -timeout {{rise 77e-6}}] 1 8
} -returnCodes error -match glob -result {the time 2.9e-05 s lies outside the rising edges from 1.05e-06 to 2.2*e-05 s}

test top-review-timeout-raised {DONE that rises with the timeout is reported as raised by it} -body {
    set cco [top_review_test::times 2e-6 8.7e-6 100e-6]
    set run [top_review_test::run -cco $cco -word 1 -word_at 45.51e-6 -done {{rise 77.01e-6}} -timeout {{rise 77e-6}}]
    dict get [riot::window::figures $run 1 8] done_by_timeout
} -result 1

test top-review-timeout-after-ready {at 200 nA a timeout that rises at r7 after ready raised DONE is not reported as DONE's cause} -body {
    set cco [top_review_test::times 2e-6 8.7e-6 100e-6]
    set run [top_review_test::run -cco $cco -word 1 -word_at 45.51e-6 -done {{rise 54.21e-6}} -timeout {{rise 77e-6}}]
    dict get [riot::window::figures $run 1 8] done_by_timeout
} -result 0

test top-review-timeout-missing {a run without the timeout node fails} -body {
    set run [top_review_test::run]
    dict unset run edges timeout
    dict unset run final timeout
    riot::window::figures $run 1 8
} -returnCodes error -match glob -result {*timeout*}

# Low end of the range
test top-review-low-single-edge {one CCO edge inside the window is timed with its neighbours outside} -body {
    set cco [top_review_test::times 9e-6 11e-6 60e-6]
    set figures [riot::window::figures [top_review_test::run -cco $cco -word 1 -word_at 42.01e-6 -done {{rise 53.01e-6}}] 1 8]
    top_review_test::rounded $figures {frequency_count window_count count_error_lsb}
} -result {1.0909 1.0909 0.0909}

test top-review-low-no-edge {a window with no CCO edge inside is timed over the edges on either side} -body {
    set cco [top_review_test::times 16e-6 14e-6 80e-6]
    set figures [riot::window::figures [top_review_test::run -cco $cco -word 0 -done {{rise 72.01e-6}}] 1 8]
    top_review_test::rounded $figures {frequency_count window_count first_count_error_lsb}
} -result {0.8571 0.8571 0.8571}

# DONE and the word around it
test top-review-word-after-done {a bit that moves 1 ns after DONE fails} -body {
    riot::window::figures [top_review_test::run -word_at 29.301e-6] 1 8
} -returnCodes error -match glob -result {word4 moves at 2.9301e-05 s, after DONE rose at 2.93e-05 s}

test top-review-done-after-last-count {the last bit edge a CCO period before DONE passes} -body {
    dict get [riot::window::figures [top_review_test::run -word_at 29.05e-6] 1 8] word
} -result 48

test top-review-done-on-last-count {a DONE that rises 0.5 ns after the last bit edge, on the same CCO edge, fails} -body {
    riot::window::figures [top_review_test::run -word_at 29.2995e-6] 1 8
} -returnCodes error -match glob -result {*DONE*}

test top-review-done-drops {a DONE that falls after rising and rises again fails} -body {
    riot::window::figures [top_review_test::run -done {{rise 29.3e-6} {fall 30e-6} {rise 31e-6}}] 1 8
} -returnCodes error -match glob -result {*DONE*}

test top-review-supply-ends {the word is read at 1.1 and at 1.3 V against the run's own supply} -body {
    lmap vdd {1.1 1.3} {dict get [riot::window::figures [top_review_test::run -vdd $vdd] 1 8] word}
} -result {48 48}

# Control section of the committed decks on stand-in sources
test top-review-deck-steady {the deck halts at DONE, runs past r4 and a CCO period, and the post reads 48} -body {
    lassign [top_review_test::stand_in steady top.sp] folder status log
    lassign [top_review_test::post $folder] code output
    set figures [top_review_test::printed $output]
    list $status $code [dict get $figures word] [dict get $figures first_count_error_lsb] \
        [expr {[top_review_test::last_time $folder] > 41.25e-6}] [expr {[top_review_test::last_time $folder] < 45e-6}]
} -result {ok 0 48 0.0000 1 1}

test top-review-deck-done-at-power-up {a DONE high at power-up and cleared by EN is no early DONE} -body {
    lassign [top_review_test::stand_in power_up top.sp -done_high_at_start 1] folder status log
    lassign [top_review_test::post $folder] code output
    set figures [top_review_test::printed $output]
    list $status $code [dict get $figures word] [dict get $figures done_us]
} -result {ok 0 48 29.3005}

test top-review-deck-no-done {a run whose DONE never rises has a failed measure and the post fails} -body {
    lassign [top_review_test::stand_in no_done top.sp -done {}] folder status log
    list [regexp {done_at\s.*failed!} $log] [top_review_test::post $folder]
} -result {1 {1 {top_post: DONE does not rise after EN}}}

test top-review-deck-stall {a CCO that stops in the window, with DONE from the timeout at r7, fails in the post} -body {
    set cco [top_review_test::times 1.05e-6 0.25e-6 23e-6]
    lassign [top_review_test::stand_in stall top.sp -cco $cco -done 77.01e-6 -timeout 77e-6] folder status log
    lassign [top_review_test::post $folder] code output
    list $status $code [string match {*lies outside the rising edges*} $output]
} -result {ok 1 1}

test top-review-deck-short-steady {a steady clock period 20% longer than the window's ends the run before r4, and the post fails} -body {
    set clock [concat [top_review_test::times 5e-6 12e-6 29e-6] [top_review_test::times 43.4e-6 14.4e-6 200e-6]]
    lassign [top_review_test::stand_in short_steady top.sp -clock $clock] folder status log
    top_review_test::post $folder
} -result {1 {top_post: CLK_OUT rises 3 times after EN, fewer than the 4 that the window and the steady periods need}}

test top-review-deck-supply-ends {the post takes the supply from v(vdd) at 1.1 and 1.3 V} -body {
    lmap vdd {1.1 1.3} {
        lassign [top_review_test::stand_in supply_$vdd top.sp -vdd $vdd] folder status log
        lassign [top_review_test::post $folder] code output
        list $code [dict get [top_review_test::printed $output] word]
    }
} -result {{0 48} {0 48}}

test top-review-deck-low-end {the 200 nA deck with 1.38 CCO periods a window reads its word within half an LSB} -body {
    set cco [top_review_test::times 2e-6 8.7e-6 300e-6]
    lassign [top_review_test::stand_in low top_low.sp -cco $cco -word 1 -word_at 45.51e-6 -done 54.21e-6 -timeout 77e-6] folder status log
    lassign [top_review_test::post $folder] code output
    set figures [top_review_test::printed $output]
    puts "    top_low stand-in: the run ends at [top_review_test::last_time $folder] s, done_by_timeout = [dict get $figures done_by_timeout]"
    list $status $code [dict get $figures count_error_lsb] [dict get $figures first_count_error_lsb]
} -result {ok 0 0.3793 0.3793}

# Rows that judge the bench's own figures
test top-review-rows-startup {a row of the sign-off files holds startup_error_lsb at 0.25 LSB} -body {
    set found 0
    foreach row [top_review_test::row_figures] {
        lassign $row figure limit
        if {[string match *.startup_error_lsb $figure] && $limit eq "0.25"} {
            set found 1
        }
    }
    set found
} -result 1

test top-review-rows-low-end {a row of the sign-off files judges a figure of the 200 nA bench} -body {
    llength [lmap row [top_review_test::row_figures] {
        if {![string match top_low.* [lindex $row 0]]} continue
        set row
    }]
} -match regexp -result {^[1-9]}

# Put back the start-up folder that the ngspice runs changed
file delete -force $top_review_test::scratch
if {[llength $top_review_test::userinit]} {
    set ::env(SPICE_USERINIT_DIR) [lindex $top_review_test::userinit 0]
} else {
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
}
::tcltest::cleanupTests
