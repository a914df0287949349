# CCO sweep figures from a bench run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot measure.tcl]

proc fail {message} {
    puts stderr "cco_sweep_post: $message"
    exit 1
}

# Read the run's output
if {[catch {riot::measure::run_log {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD}} text]} {
    fail $text
}

# Work out the figures
if {[catch {
    set points [riot::measure::sweep_points $text 9]
    set table [apply {{path} {source $path; return $cco_predict}} [file join $root views cco_predict.tcl]]
    set predicted [riot::measure::predictions $table $env(SIGNOFF_VDD) $env(SIGNOFF_PROCESS) $env(SIGNOFF_TEMP)]
    set linearity [riot::measure::linearity $points]
    set error [riot::measure::prediction_error $points $predicted]
} message]} {
    fail $message
}
puts [format "linearity_pct = %.4f" $linearity]
puts [format "prediction_error_pct = %.4f" $error]
