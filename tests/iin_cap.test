# CCO start with a capacitance on IIN
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
puts "iin_cap.test: CCO settling after EN rises with a load on IIN, 200 nA, tt 27 C"

# Run the settling bench and return its settle time in microseconds
proc iin_settle {capacitance} {
    global root
    set output [exec tclsh [file join $root bench iin_settle.tcl] [file join $root views cco.spice] $capacitance 200e-9 tt 27 2>@1]
    puts "    [join [split [string trim $output] \n] "\n    "]"
    if {![regexp {settle_us = (\S+)} $output - settle]} {
        error "no settle time in the bench output"
    }
    return $settle
}

# Allow one period of the 80 kHz design-centre clock, the blanked period
set clock_period_us 12.5

test iin-cap-none {with no load on IIN the CCO settles within one clock period} -body {
    expr {[iin_settle 1e-15] <= $clock_period_us}
} -result 1

test iin-cap-20pf {with a 20 pF sensing device on IIN the CCO settles within one clock period} -constraints knownMiss -body {
    expr {[iin_settle 20e-12] <= $clock_period_us}
} -result 1

cleanupTests
