# Readout sizing tests
package require tcltest
namespace import ::tcltest::test

namespace eval periods_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases readout_sizes]
}
source [file join $periods_test::root lib riot sizer.tcl]
riot::devices::load $periods_test::root
puts "periods.test: M, the window counts and the count table"

# Compare two numbers to a relative tolerance and say how far apart they are
proc periods_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}]% of $expected"
}

# Read one table case, returning the error message of a refusal
proc periods_test::load {name} {
    variable cases
    if {[catch {riot::readout::load_table [file join $cases $name.tcl]} message]} {
        return "refused: $message"
    }
    return "read [dict size $message] supplies"
}

# Size the default spec, and the same spec at another count width
set periods_test::spec [riot::spec::load [file join $periods_test::root specs sky130_1v2.tcl]]
set periods_test::cco [riot::cco::size $periods_test::spec]
set periods_test::ring [riot::ring::size $periods_test::spec]

proc periods_test::readout {{width 8}} {
    variable spec
    variable cco
    variable ring
    set riot::readout::table {}
    set riot::readout::table_path ""
    return [riot::readout::size $cco $ring [dict replace $spec count_width $width]]
}

# M against the full scale

test periods-hand {a bound of 128.4 gives M = 1 at 8 bits and 7 at 10 bits (254 / 128.4 = 1.98, 1022 / 128.4 = 7.96)} -body {
    list [riot::readout::periods 128.4 8] [riot::readout::periods 128.4 10]
} -result {1 7}

test periods-at-limit {a bound of exactly 254 still gives M = 1 at 8 bits} -body {
    riot::readout::periods 254 8
} -result 1

test periods-just-past {a bound just past 254 gives M = 0 at 8 bits} -body {
    riot::readout::periods 254.01 8
} -result 0

test periods-two-periods {a bound of 127 gives M = 2 at 8 bits and 127.01 gives M = 1} -body {
    list [riot::readout::periods 127 8] [riot::readout::periods 127.01 8]
} -result {2 1}

foreach {name bound} {zero 0 negative -3 text many nan NaN} {
    test periods-bound-$name "a bound of '$bound' is refused" -body {
        catch {riot::readout::periods $bound 8} message
        string match "*must be positive*" $message
    } -result 1
}

# Greatest and least in both orders

test periods-greatest-orders {the greatest row is found whichever comes first} -body {
    set small {name a bound 100.0}
    set large {name b bound 120.0}
    list [dict get [riot::readout::greatest [list $small $large] bound] name] \
        [dict get [riot::readout::greatest [list $large $small] bound] name]
} -result {b b}

test periods-least-orders {the least row is found whichever comes first} -body {
    set small {name a high 20.0}
    set large {name b high 30.0}
    list [dict get [riot::readout::least [list $small $large] high] name] \
        [dict get [riot::readout::least [list $large $small] high] name]
} -result {a a}

# Count table reading

test periods-table-good {a well-formed table is read} -body {
    periods_test::load good
} -result {read 1 supplies}

foreach {name pattern} {
    missing_figure {*garbled*clock_hz*}
    not_a_number   {*garbled*4.1MHz*}
    zero           {*garbled*clock_hz is '0'*}
    no_variable    {*does not set count_table*}
    empty          {*holds no crossing*}
    garbled        {*garbled*}
    absent         {*cannot read*}
} {
    test periods-table-$name "the table case $name is refused" -body {
        string match $pattern [periods_test::load $name]
    } -result 1
}

test periods-measured-error {a CCO 10% over its prediction at a clock on its prediction gives a count error of +10%} -body {
    set table [riot::readout::load_table [file join $periods_test::cases good.tcl]]
    periods_test::near [riot::readout::measured_error $table 1.2 tt nominal 125 4e6 80e3] 0.10 1e-9
} -result ok

test periods-measured-error-other-sizing {an entry measured against other predictions is not used} -body {
    set table [riot::readout::load_table [file join $periods_test::cases good.tcl]]
    list [riot::readout::measured_error $table 1.2 tt nominal 125 4.1e6 80e3] \
        [riot::readout::measured_error $table 1.2 tt nominal 125 4e6 79e3] \
        [riot::readout::measured_error $table 1.1 tt nominal 125 4e6 80e3]
} -result {{} {} {}}

test periods-largest-error {the largest error of a table is its greatest magnitude} -body {
    set table [riot::readout::load_table [file join $periods_test::cases good.tcl]]
    periods_test::near [riot::readout::largest_error $table] 0.10 1e-9
} -result ok

test periods-stale-table {a table of another sizing puts its largest error at every crossing} -body {
    set riot::readout::table [riot::readout::load_table [file join $periods_test::cases good.tcl]]
    lassign [riot::readout::crossings $periods_test::cco $periods_test::ring $periods_test::spec $riot::readout::table] rows stale fallback
    set row [lindex $rows 0]
    set riot::readout::table {}
    list $stale [periods_test::near $fallback 0.10 1e-9] \
        [periods_test::near [dict get $row bound] [expr {[dict get $row high] * 1.10 * 1.09}] 1e-9]
} -result {1 ok ok}

# Default spec against the committed table

test periods-table-current {the committed count table was measured on the present sizing} -body {
    set readout [periods_test::readout]
    dict get $readout stale
} -result 0

test periods-table-complete {the committed count table holds all 135 crossings} -body {
    set table [riot::readout::load_table]
    set count 0
    foreach vdd {1.1 1.2 1.3} {
        foreach process {tt ss ff sf fs} {
            foreach passive {nominal high low} {
                foreach temperature {-40 27 125} {
                    incr count [dict exists $table $vdd $process $passive $temperature]
                }
            }
        }
    }
    set count
} -result 135

test periods-default-one {the default 8-bit count gets M = 1} -body {
    dict get [periods_test::readout] periods
} -result 1

# Check the second review's case 1 at 10 bits: the measured count must stay under full scale
test periods-width-10 {at 10 bits every measured window count stays below 1023, and the bound at or below 1022} -body {
    set readout [periods_test::readout 10]
    set periods [dict get $readout periods]
    set table [riot::readout::load_table]
    set problems {}
    foreach row [dict get $readout rows] {
        set entry [dict get $table [riot::views::number [dict get $row vdd]] [dict get $row process] \
            [dict get $row passive] [dict get $row temperature]]
        set measured [expr {$periods * double([dict get $entry cco_hz]) / [dict get $entry clock_hz]}]
        if {ceil($measured) >= 1023 || $periods * [dict get $row bound] > 1022} {
            lappend problems "[riot::readout::where $row]: measured $measured, bound [expr {$periods * [dict get $row bound]}]"
        }
    }
    list [expr {$periods >= 1}] $problems
} -result {1 {}}

test periods-width-10-file {the 10-bit spec case is sized with M of at least 1} -body {
    set spec [riot::spec::load [file join $periods_test::cases width_10.tcl]]
    set riot::readout::table {}
    expr {[dict get [riot::readout::size $periods_test::cco $periods_test::ring $spec] periods] >= 1}
} -result 1

# Report against hand figures and the prediction views

test periods-report-tt {the report's tt, 1.2 V, 27 C count equals the CCO and clock predictions' ratio} -body {
    set text [riot::readout::report [periods_test::readout] $periods_test::spec specs/sky130_1v2.tcl]
    regexp -line {^1\.2 tt\s+27\s+(\S+)} $text -> count
    source [file join $periods_test::root views cco_predict.tcl]
    source [file join $periods_test::root views ring_predict.tcl]
    set cco [lindex [dict get $cco_predict 1.2 tt 27] end]
    set clock [dict get $ring_predict 1.2 tt nominal 27]
    periods_test::near $count [expr {$cco / $clock}] 0.002
} -result ok

test periods-resolution-hand {the resolution at 200 nA is the grid step over the count step} -body {
    set row [dict create low 2.0 low_next 3.0 high 50.0 high_next 34.0]
    lassign [riot::readout::resolution $row $periods_test::spec 1] low high
    set grid [riot::measure::grid 200e-9 5e-6 9]
    list [periods_test::near $low [expr {([lindex $grid 1] - 200e-9) / 1.0}] 1e-9] \
        [periods_test::near $high [expr {(5e-6 - [lindex $grid 7]) / 16.0}] 1e-9]
} -result {ok ok}

test periods-resolution-two {two periods halve the current of one LSB} -body {
    set row [dict create low 2.0 low_next 3.0 high 50.0 high_next 34.0]
    lassign [riot::readout::resolution $row $periods_test::spec 1] one
    lassign [riot::readout::resolution $row $periods_test::spec 2] two
    periods_test::near $two [expr {$one / 2.0}] 1e-9
} -result ok

set riot::readout::table {}
::tcltest::cleanupTests
