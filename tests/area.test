# Cell area estimate tests
package require tcltest
namespace import ::tcltest::test

namespace eval area_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $area_test::root lib riot sizer.tcl]
riot::devices::load $area_test::root
puts "area.test: the sizer's area estimate against hand figures and the drawn CCO"

set area_test::rules [riot::area::layout_rules $area_test::root]
set area_test::spec [riot::spec::load [file join $area_test::root specs sky130_1v2.tcl]]
set area_test::devices [riot::cco::devices [riot::cco::size $area_test::spec]]

test area-footprint {a 64/4 device in 4 fingers is 4 (4 + 0.62) + 0.62 + 0.9 um along the row and 16 + 0.9 um tall} -body {
    set devices {}
    riot::netlist::fingers devices D pfet_lvt 4 A B C D 16 4
    lmap value [riot::area::footprint [lindex $devices 0]] {format %.2f $value}
} -result {20.00 16.90}

test area-rules {the estimate reads the track, spine and margin pitches of the layout library} -body {
    list [dict get $area_test::rules track_pitch] [dict get $area_test::rules spine_pitch] [dict get $area_test::rules channel_margin]
} -result {0.46 0.5 0.25}

test area-rules-missing {a layout library without a track pitch fails} -setup {
    set folder [file join [::tcltest::temporaryDirectory] area-[pid]]
    file mkdir [file join $folder layout]
    set channel [open [file join $folder layout lib.tcl] w]
    puts $channel "namespace eval riot::layout {\n    variable spine_pitch 0.5\n    variable channel_margin 0.25\n}"
    close $channel
} -body {
    riot::area::layout_rules $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {area: layout/lib.tcl gives no track_pitch}

test area-order {the estimate does not depend on the order of the device list} -body {
    set forward [riot::area::estimate $area_test::devices $area_test::rules]
    set backward [riot::area::estimate [lreverse $area_test::devices] $area_test::rules]
    expr {abs($forward - $backward) < 1e-6}
} -result 1

test area-mim-floor {a cell of one small transistor under a large MIM takes the MIM's area} -body {
    set devices {}
    riot::netlist::transistor devices N nfet A B C VSS 1 1
    riot::netlist::capacitor devices C A VSS 40 40
    format %.0f [riot::area::estimate $devices $area_test::rules]
} -result 1600

test area-none {a device list with no transistor fails} -body {
    set devices {}
    riot::netlist::capacitor devices C A VSS 10 10
    riot::area::estimate $devices $area_test::rules
} -returnCodes error -result {area: no transistor to place}

# Read the drawn area from the last layout run
proc area_test::drawn {} {
    variable root
    set log [file join $root build cco.magic.log]
    if {![file readable $log]} {
        error "no layout run to compare with: $log is missing; run make layout first"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {riot-layout: wrote \S+cco\.gds, ([0-9.]+) um2} $text -> area]} {
        error "the layout log names no drawn area"
    }
    return $area
}

test area-drawn {the estimate lies within 30% of the drawn CCO, close enough to catch a factor of 2} -body {
    set drawn [area_test::drawn]
    set estimate [riot::area::estimate $area_test::devices $area_test::rules]
    puts "    estimate [format %.0f $estimate] um2, drawn $drawn um2"
    expr {$estimate > 0.7 * $drawn && $estimate < 1.3 * $drawn}
} -result 1

::tcltest::cleanupTests
