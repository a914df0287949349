# Sweep figure tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot measure.tcl]
puts "measure.test: linearity and prediction figures"

# Build a 9-point sweep of f = k I / (1 + e_max I / I_max)
proc delay_limited {share} {
    set points {}
    for {set index 0} {$index < 9} {incr index} {
        set current [expr {200e-9 * pow(25.0, $index / 8.0)}]
        lappend points [list $current [expr {1e12 * $current / (1.0 + $share * $current / 5e-6)}]]
    }
    return $points
}

# Scale one point of a straight sweep by a factor
proc bent {index factor} {
    set points {}
    for {set point 0} {$point < 9} {incr point} {
        set current [expr {200e-9 * pow(25.0, $point / 8.0)}]
        set frequency [expr {8e11 * $current}]
        if {$point == $index} {
            set frequency [expr {$frequency * $factor}]
        }
        lappend points [list $current $frequency]
    }
    return $points
}

test linearity-plan-3pct {delay-limited response with e_max 3% gives the plan's 1.4%} -body {
    format %.1f [riot::measure::linearity [delay_limited 0.03]]
} -result 1.4

test linearity-plan-6pct {delay-limited response with e_max 6.4% gives the plan's 2.8%} -body {
    format %.1f [riot::measure::linearity [delay_limited 0.064]]
} -result 2.8

test linearity-straight {a straight line through the origin and an offset line read 0} -body {
    set points {}
    foreach current {2e-7 1e-6 5e-6} {
        lappend points [list $current [expr {3e4 + 8e11 * $current}]]
    }
    expr {[riot::measure::linearity $points] < 1e-9}
} -result 1

test linearity-over-limit {a bent sweep just past 3% reads past 3} -body {
    expr {[riot::measure::linearity [delay_limited 0.070]] > 3.0}
} -result 1

test linearity-under-limit {a bent sweep just under 3% reads under 3} -body {
    expr {[riot::measure::linearity [delay_limited 0.069]] < 3.0}
} -result 1

test linearity-sign-above {a point above the line counts as much as one below} -body {
    set above [riot::measure::linearity [bent 4 1.04]]
    set below [riot::measure::linearity [bent 4 [expr {1.0 / 1.04}]]]
    list [expr {$above > 3.0}] [expr {$below > 3.0}]
} -result {1 1}

test linearity-worst-either-order {the worst point is found whichever comes first} -body {
    set first [bent 2 1.05]
    lset first 6 1 [expr {[lindex $first 6 1] * 1.02}]
    set second [bent 6 1.05]
    lset second 2 1 [expr {[lindex $second 2 1] * 1.02}]
    set one [riot::measure::linearity $first]
    set two [riot::measure::linearity $second]
    list [expr {$one > 3.0}] [expr {$two > 3.0}] [expr {abs($one - $two) < 0.5}]
} -result {1 1 1}

test parse-good {nine clean lines are read} -body {
    set text ""
    foreach point [delay_limited 0.03] {
        append text "sweep_point [lindex $point 0] [lindex $point 1]\n"
    }
    llength [riot::measure::sweep_points $text 9]
} -result 9

test parse-missing {a run that printed eight points fails} -body {
    set text ""
    foreach point [lrange [delay_limited 0.03] 0 7] {
        append text "sweep_point [lindex $point 0] [lindex $point 1]\n"
    }
    riot::measure::sweep_points $text 9
} -returnCodes error -match glob -result {*found 8 points, expected 9*}

test parse-empty {a run that printed nothing fails} -body {
    riot::measure::sweep_points "Error: measure edge_last failed\n" 9
} -returnCodes error -match glob -result {*found 0 points*}

test parse-garbled {a point without a number fails} -body {
    riot::measure::sweep_points "sweep_point 2e-07 freq\n" 1
} -returnCodes error -match glob -result {*holds no current and frequency*}

test parse-extra-word {a point with an extra word fails} -body {
    riot::measure::sweep_points "sweep_point 2e-07 1e5 Hz\n" 1
} -returnCodes error -match glob -result {*cannot read*}

test parse-negative {a negative frequency fails} -body {
    riot::measure::sweep_points "sweep_point 2e-07 -1e5\n" 1
} -returnCodes error -match glob -result {*not a positive number*}

test prediction-exact {predictions equal to the sweep read 0} -body {
    set points [delay_limited 0.03]
    set predicted [concat {*}$points]
    riot::measure::prediction_error $points $predicted
} -result 0.0

test prediction-worst-either-order {the worst prediction is found wherever it is} -body {
    set points [delay_limited 0.03]
    set predicted [concat {*}$points]
    set early $predicted
    lset early 3 [expr {[lindex $early 3] * 1.11}]
    lset early 15 [expr {[lindex $early 15] * 1.05}]
    set late $predicted
    lset late 3 [expr {[lindex $late 3] * 1.05}]
    lset late 15 [expr {[lindex $late 15] * 1.11}]
    list [format %.2f [riot::measure::prediction_error $points $early]] [format %.2f [riot::measure::prediction_error $points $late]]
} -result {11.00 11.00}

test prediction-just-past {a prediction 10.1% off reads past 10} -body {
    set points [delay_limited 0.03]
    set predicted [concat {*}$points]
    lset predicted 9 [expr {[lindex $predicted 9] * 0.899}]
    expr {[riot::measure::prediction_error $points $predicted] > 10.0}
} -result 1

test prediction-count {a prediction list of the wrong length fails} -body {
    set points [delay_limited 0.03]
    riot::measure::prediction_error $points [lrange [concat {*}$points] 0 15]
} -returnCodes error -match glob -result {*8 predicted points for 9 simulated*}

test prediction-currents {predictions at other currents fail} -body {
    set points [delay_limited 0.03]
    set predicted [concat {*}$points]
    lset predicted 0 3e-7
    riot::measure::prediction_error $points $predicted
} -returnCodes error -match glob -result {*predicted at 3e-7 A*}

# Run the post step on a made-up run folder
proc post {text process temperature {vdd 1.2}} {
    global root
    set folder [file join [::tcltest::temporaryDirectory] post-[pid]-[incr ::post_count]]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_PROCESS) $process
    set ::env(SIGNOFF_TEMP) $temperature
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh [file join $root bench cco_sweep_post.tcl] 2>@1} output]
    file delete -force $folder
    return [list $status $output]
}

test post-good {the post step prints both figures from a clean run} -body {
    set table [apply {{path} {source $path; return $cco_predict}} [file join $root views cco_predict.tcl]]
    set text ""
    set points {}
    foreach {current frequency} [riot::measure::predictions $table 1.2 tt 27] {
        append text "sweep_point $current [expr {$frequency * 1.02}]\n"
        lappend points [list $current [expr {$frequency * 1.02}]]
    }
    lassign [post $text tt 27] status output
    set expected [format "linearity_pct = %.4f" [riot::measure::linearity $points]]
    list $status [string match "*$expected*" $output] [regexp {prediction_error_pct = 1\.96} $output]
} -result {0 1 1}

test post-missing {the post step fails on a run with no points} -body {
    lindex [post "nothing here\n" tt 27] 0
} -result 1

test post-garbled {the post step fails on a garbled point} -body {
    lindex [post "sweep_point 2e-07 nan\n" tt 27] 0
} -result 1

test post-unknown-temperature {the post step fails where no prediction exists} -body {
    set table [apply {{path} {source $path; return $cco_predict}} [file join $root views cco_predict.tcl]]
    set text ""
    foreach {current frequency} [riot::measure::predictions $table 1.2 tt 27] {
        append text "sweep_point $current $frequency\n"
    }
    lindex [post $text tt 85] 0
} -result 1

test post-unknown-supply {the post step fails at a supply the sizer did not predict} -body {
    set table [apply {{path} {source $path; return $cco_predict}} [file join $root views cco_predict.tcl]]
    set text ""
    foreach {current frequency} [riot::measure::predictions $table 1.2 tt 27] {
        append text "sweep_point $current $frequency\n"
    }
    lindex [post $text tt 27 1.5] 0
} -result 1

test post-supply-chosen {the post step takes the predictions of the run's own supply} -body {
    set table [apply {{path} {source $path; return $cco_predict}} [file join $root views cco_predict.tcl]]
    set text ""
    foreach {current frequency} [riot::measure::predictions $table 1.1 ss -40] {
        append text "sweep_point $current $frequency\n"
    }
    list [regexp {prediction_error_pct = 0\.0000} [lindex [post $text ss -40 1.1] 1]] [regexp {prediction_error_pct = 0\.0000} [lindex [post $text ss -40 1.3] 1]]
} -result {1 0}

test post-no-log {a post step whose run left no log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [::tcltest::temporaryDirectory] no-run-[pid]]
    riot::measure::run_log {}
} -returnCodes error -match glob -result {cannot read */run.log}

test post-no-supply {a post step run without SIGNOFF_VDD fails} -body {
    set saved $::env(SIGNOFF_VDD)
    unset ::env(SIGNOFF_VDD)
    set status [catch {riot::measure::run_log SIGNOFF_VDD} message]
    set ::env(SIGNOFF_VDD) $saved
    list $status $message
} -result {1 {SIGNOFF_VDD is not set; run this from signoff's post step}}

cleanupTests
