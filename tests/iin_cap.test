# CCO start with a capacitance on IIN
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
puts "iin_cap.test: CCO settling after EN rises with a load on IIN, 200 nA"

# Run the settling bench and return its settle time in microseconds
proc iin_settle {capacitance corner temperature} {
    global root
    set output [exec tclsh [file join $root bench iin_settle.tcl] [file join $root views cco.spice] $capacitance 200e-9 $corner $temperature 2>@1]
    puts "    [join [split [string trim $output] \n] "\n    "]"
    if {![regexp {settle_us = (\S+)} $output - settle]} {
        error "no settle time in the bench output"
    }
    return $settle
}

# Allow one period of the 80 kHz design-centre clock, the blanked period
set clock_period_us 12.5

test iin-cap-none {with no load on IIN the CCO settles within one clock period at tt 27 C} -body {
    expr {[iin_settle 1e-15 tt 27] <= $clock_period_us}
} -result 1

# Check the stated 5 pF where the damped short mirror settles slowest
test iin-cap-5pf {with 5 pF on IIN the CCO settles within one clock period at ss -40 C} -body {
    expr {[iin_settle 5e-12 ss -40] <= $clock_period_us}
} -result 1

# Check 5 pF where the 8 um mirror settles slowest; it passes with the 4 um mirror
test iin-cap-5pf-ss-125 {with 5 pF on IIN the CCO settles within one clock period at ss 125 C} -body {
    expr {[iin_settle 5e-12 ss 125] <= $clock_period_us}
} -result 1

test iin-cap-20pf {with a 20 pF sensing device on IIN the CCO settles within one clock period at tt 27 C} -constraints knownMiss -body {
    expr {[iin_settle 20e-12 tt 27] <= $clock_period_us}
} -result 1

cleanupTests
