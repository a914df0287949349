# Clock figures from a bench run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot measure.tcl]

proc fail {message} {
    puts stderr "clock_post: $message"
    exit 1
}

# Read the run's output
if {[catch {riot::measure::run_log {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CAP}} text]} {
    fail $text
}

# Take the run's passive corner
if {![dict exists {typ nominal high high low low} $env(SIGNOFF_CAP)]} {
    fail "SIGNOFF_CAP names no passive corner of the prediction table"
}
set passive [dict get {typ nominal high high low low} $env(SIGNOFF_CAP)]

# Work out the figures
if {[catch {
    set frequency [riot::measure::clock_frequency $text]
    set table [apply {{path} {source $path; return $ring_predict}} [file join $root views ring_predict.tcl]]
    set predicted [riot::measure::clock_prediction $table $env(SIGNOFF_VDD) $env(SIGNOFF_PROCESS) $passive $env(SIGNOFF_TEMP)]
    set error [riot::measure::clock_error $predicted $frequency]
} message]} {
    fail $message
}
puts [format "freq_khz = %.4f" [expr {$frequency / 1e3}]]
puts [format "prediction_error_pct = %.4f" $error]
