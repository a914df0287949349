# Pair figures from a bench run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot measure.tcl]

proc fail {message} {
    puts stderr "pair_post: $message"
    exit 1
}

# Read the run's output
if {[catch {riot::measure::run_log {}} text]} {
    fail $text
}

# Work out the ratio
if {[catch {riot::measure::cco_over_clock $text} ratio]} {
    fail $ratio
}
puts [format "cco_over_clock = %.4f" $ratio]
