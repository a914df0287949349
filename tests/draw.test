# Layout library tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout_toy]
source [file join $root layout lib.tcl]
puts "draw.test: track packing, the netlist reader and the toy cell drawn and signed off"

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

test layout-toy {the toy cell draws with no Magic errors and passes DRC and LVS} -body {
    set status [catch {exec sh [file join $cases run.sh] 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {magic drc|^(PASS|FAIL)|figures} $line]} {
            puts "    $line"
        }
    }
    list $status [regexp {magic drc: 0 errors} $output] [regexp -line {^PASS\s+drc} $output] [regexp -line {^PASS\s+lvs} $output]
} -result {0 1 1 1}

cleanupTests
