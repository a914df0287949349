# Layout library tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout_toy]
set outlines [file join $root tests cases pins]
source [file join $root layout lib.tcl]
puts "draw.test: track packing, the netlist reader, block outlines, and the toy cells drawn and signed off"

# Return each key's track and the track count
proc packed {intervals {constraints {}}} {
    set result [riot::layout::pack $intervals $constraints]
    set tracks [lmap item $intervals {dict get $result [lindex $item 0]}]
    return [list {*}$tracks [dict get $result {}]]
}

test layout-pack-apart {spans a full track gap apart share a track} -body {
    packed {{a 0 1} {b 1.6 3}}
} -result {0 0 1}

test layout-pack-close {spans just under a track gap apart take two tracks} -body {
    packed {{a 0 1} {b 1.595 3}}
} -result {0 1 2}

test layout-pack-order {a constraint puts its first key below the second, in both orders} -body {
    list [packed {{a 0 1} {b 5 6}} {{a b}}] [packed {{a 0 1} {b 5 6}} {{b a}}]
} -result {{0 1 2} {1 0 2}}

test layout-pack-cycle {constraints that form a cycle fail} -body {
    list [catch {packed {{a 0 1} {b 5 6}} {{a b} {b a}}} message] $message
} -result {1 {the tracks of a, b cannot be ordered}}

test layout-pack-floor {a key never lies below its floor, and the tracks under it stay empty} -body {
    packed {{a 0 1 3} {b 5 6 0}}
} -result {3 0 4}

test layout-read-toy {the reader finds the toy's ports and six instances} -body {
    set circuit [riot::layout::read_spice [file join $cases layout_toy.spice] layout_toy]
    list [dict get $circuit ports] [dict size [dict get $circuit instances]]
} -result {{in out follow VDD VSS} 6}

test layout-read-missing {a subcircuit that is not in the file fails} -body {
    list [catch {riot::layout::read_spice [file join $cases layout_toy.spice] nothing} message] $message
} -result [list 1 "subcircuit nothing not found in [file join $cases layout_toy.spice]"]

test layout-read-garbled {a length that is no number fails} -body {
    set circuit [riot::layout::read_spice [file join $cases garbled.spice] garbled]
    list [catch {riot::layout::microns [dict get $circuit instances XM1 values w]} message] $message
} -result {1 {cannot read the length wide}}

# Read a block outline from the cases, returning the error message if it fails
proc outline {name} {
    if {[catch {riot::layout::read_pins [file join $::outlines $name]} result]} {
        return [string map [list $::outlines/ {}] $result]
    }
    return $result
}

test layout-classes-good {port directions for the LEF are taken for ports of the cell} -body {
    set riot::layout::circuit {ports {A Y VDD}}
    riot::layout::port_classes {A input Y output}
    set riot::layout::classes
} -result {A input Y output}

test layout-classes-bad-class {a direction other than input, output or inout fails} -body {
    set riot::layout::circuit {ports {A Y VDD}}
    riot::layout::port_classes {A in}
} -returnCodes error -result {port A: class 'in' is not input, output or inout}

test layout-classes-unknown-port {a direction for a port the cell lacks fails} -body {
    set riot::layout::circuit {ports {A Y VDD}}
    riot::layout::port_classes {B input}
} -returnCodes error -result {port B: the cell has no such port}

test layout-pins-good {a block outline gives its box, ports and keepouts} -body {
    set block [outline good.pins]
    list [dict get $block box] [lmap port [dict get $block ports] {lindex $port 0}] [llength [dict get $block keepouts]]
} -result {{-4.325 -16.000 27.105 14.870} {in out VSS} 1}

test layout-pins-edge {a port label on the box edge is inside} -body {
    lindex [dict get [outline edge.pins] ports] end
} -result {out 27.105 14.870}

test layout-pins-outside {a port label just past the box edge fails} -body {
    outline outside.pins
} -result {block outline outside.pins: port out lies outside the box}

test layout-pins-missing {a block that was never drawn fails} -body {
    outline nothing.pins
} -result {cannot read the block outline nothing.pins: draw the block first}

test layout-pins-empty {an empty outline fails} -body {
    outline empty.pins
} -result {block outline empty.pins: no box}

test layout-pins-garbled {an outline cut off in the middle fails} -body {
    outline garbled.pins
} -result {block outline garbled.pins: not a list of keys and values}

test layout-pins-no-keepouts {an outline without capacitor keepouts fails} -body {
    outline no_keepouts.pins
} -result {block outline no_keepouts.pins: no keepouts}

test layout-pins-short-box {a box of three numbers fails} -body {
    outline short_box.pins
} -result {block outline short_box.pins: box is not four numbers}

test layout-pins-bad-port {a port whose point is no number fails} -body {
    outline bad_port.pins
} -result {block outline bad_port.pins: port "out -3.180 x5.390" is not a name and a point}

test layout-pins-twice {a port listed twice fails} -body {
    outline twice.pins
} -result {block outline twice.pins: port in is listed twice}

test layout-pins-bad-keepout {a keepout of three numbers fails} -body {
    outline bad_keepout.pins
} -result {block outline bad_keepout.pins: keepout "-1.200 -17.200 25.060" is not four numbers}

test layout-toy {the toy cell and a cell holding it as a block draw with no Magic errors and pass DRC, LVS and the LEF check} -body {
    set status [catch {exec sh [file join $cases run.sh] 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {magic drc|block |^(PASS|FAIL)|figures} $line]} {
            puts "    $line"
        }
    }
    list $status [regexp -all {magic drc: 0 errors} $output] [regexp -line {^PASS\s+drc\s+2 of 2} $output] \
        [regexp -line {^PASS\s+lvs} $output] [regexp -line {^PASS\s+lef} $output]
} -result {0 2 1 1 1}

cleanupTests
