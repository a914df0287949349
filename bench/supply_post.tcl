# Supply figures from a bench run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot measure.tcl]

proc fail {message} {
    puts stderr "supply_post: $message"
    exit 1
}

# Read the run's output
if {[catch {riot::measure::run_log {}} text]} {
    fail $text
}

# Work out the figures
if {[catch {
    set active [riot::measure::active_current $text]
    lassign [riot::measure::power_down_current $text] off iin
    lassign [riot::measure::clamp_voltage $text] - iin_high
} message]} {
    fail $message
}
puts [format "active_ua = %.4f" [expr {1e6 * $active}]]
puts [format "power_down_na = %.4f" [expr {1e9 * $off}]]
puts [format "power_down_iin_v = %.5f" $iin]
puts [format "power_down_iin_v = %.5f" $iin_high]
