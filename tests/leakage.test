# Power-down leakage sum
package require tcltest
namespace import ::tcltest::test

namespace eval leakage_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch /tmp/riot-tests-[pid]-leakage
    variable specName sky130_1v2.tcl
}
source [file join $leakage_test::root lib riot sizer.tcl]
source [file join $leakage_test::root bench ngspice.tcl]
riot::devices::load $leakage_test::root
puts "leakage.test: switch-level states and leakage sums of small device lists, the osc_pair report against an ngspice operating point"

# Build a device list from lines of name, kind, drain, gate, source, width and length
proc leakage_test::list_of {rows} {
    set devices {}
    foreach row $rows {
        lassign $row name kind drain gate source width length
        set body [expr {[string match p* $kind] ? "VDD" : "VSS"}]
        riot::netlist::transistor devices $name $kind $drain $gate $source $body $width $length
    }
    return $devices
}

proc leakage_test::analyse {rows {cells {}}} {
    return [riot::leakage::analyse [list_of $rows] $cells]
}

proc leakage_test::leaking {analysis} {
    return [lmap device [dict get $analysis leaking] {dict get $device name}]
}

proc leakage_test::unresolved {analysis} {
    return [lmap pair [dict get $analysis unresolved] {lindex $pair 0}]
}

proc leakage_test::ioff {geometry {corner tt} {temperature 27}} {
    return [riot::devices::figure $geometry $corner $temperature ioff_1v2]
}

proc leakage_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}]% of $expected"
}

# Catch a refusal and return its error code and message
proc leakage_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no refusal"
    }
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

# Static states
test leakage-inverter-low {an inverter with its input low: exactly the NMOS leaks, by its table figure} -body {
    set analysis [leakage_test::analyse {
        {NA nfet OUT EN VSS 1 0.15}
        {PA pfet OUT EN VDD 2 0.15}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels OUT] \
        [leakage_test::near [riot::leakage::total $analysis tt 27] [leakage_test::ioff switch_n_w1_l0p15] 1e-9]
} -result {XNA 1 ok}

test leakage-inverter-high {an inverter driven high through another: exactly the PMOS leaks, scaled by width} -body {
    set analysis [leakage_test::analyse {
        {NA nfet ENB EN VSS 1 0.15}
        {PA pfet ENB EN VDD 2 0.15}
        {NB nfet OUT ENB VSS 1 0.15}
        {PB pfet OUT ENB VDD 2 0.15}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels OUT] \
        [leakage_test::near [riot::leakage::total $analysis tt 27] [expr {[leakage_test::ioff switch_n_w1_l0p15] + 2 * [leakage_test::ioff switch_p_w1_l0p15]}] 1e-9]
} -result {{XNA XPB} 0 ok}

test leakage-stack-one-off {in a stack under a high node the off device leaks and the conducting one does not} -body {
    set analysis [leakage_test::analyse {
        {P1 pfet OUT EN VDD 1 0.15}
        {N1 nfet OUT EN MID 1 0.15}
        {N2 nfet MID VDD VSS 1 0.15}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels MID] [leakage_test::unresolved $analysis]
} -result {XN1 0 {}}

test leakage-stack-both-off {a stack of two off devices leaves its middle node at no level, listed and not summed} -body {
    set analysis [leakage_test::analyse {
        {P1 pfet OUT EN VDD 1 0.15}
        {N1 nfet OUT EN MID 1 0.15}
        {N2 nfet MID EN VSS 1 0.15}
    }]
    list [leakage_test::leaking $analysis] [dict exists $analysis levels MID] [leakage_test::unresolved $analysis] \
        [riot::leakage::total $analysis tt 27]
} -result {{} 0 {XN1 XN2} 0.0}

test leakage-unknown-gate {a device whose gate is at no level is listed, not summed} -body {
    set analysis [leakage_test::analyse {
        {N1 nfet VDD FLOAT VSS 1 0.15}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis unresolved]
} -result {{} {{XN1 {gate FLOAT at no level}}}}

test leakage-diode {a diode-connected NMOS under a PMOS cut with gate and source at VDD holds its node low, and the cut leaks} -body {
    set analysis [leakage_test::analyse {
        {K pfet_lvt S VDD VDD 16 1}
        {D nfet S S VSS 1 1}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels S] \
        [leakage_test::near [riot::leakage::total $analysis tt 27] [leakage_test::ioff cut_p_w16_l1] 1e-9]
} -result {XK 0 ok}

test leakage-diode-pmos {a diode-connected PMOS holds its node high above an off NMOS} -body {
    set analysis [leakage_test::analyse {
        {D pfet_lvt A A VDD 2 1}
        {N nfet A EN VSS 1 1}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels A]
} -result {XN 1}

test leakage-native {a native conducts with its gate low, so an off PMOS above it leaks} -body {
    set analysis [leakage_test::analyse {
        {K pfet_lvt PG VDD VDD 16 1}
        {C native PG EN IIN 2 0.9}
        {L nfet IIN VDD VSS 1 1}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels PG] [dict get $analysis levels IIN]
} -result {XK 0 0}

test leakage-second-pass {a level found late turns on a gate and resolves a further net} -body {
    set analysis [leakage_test::analyse {
        {N3 nfet C B VSS 1 0.15}
        {P2 pfet B A VDD 2 0.15}
        {N1 nfet A VDD VSS 1 0.15}
    }]
    list [dict get $analysis levels A] [dict get $analysis levels B] [dict get $analysis levels C]
} -result {0 1 0}

test leakage-on-without-geometry {a conducting device of a length the table lacks is not looked up} -body {
    set analysis [leakage_test::analyse {
        {R nfet OUT VDD VSS 0.42 14}
    }]
    list [leakage_test::leaking $analysis] [dict get $analysis levels OUT]
} -result {{} 0}

# Refusals
test leakage-short {a net joined to both rails with EN low is refused, naming the devices} -body {
    leakage_test::refusal {
        leakage_test::analyse {
            {NA nfet OUT VDD VSS 1 0.15}
            {PA pfet OUT VSS VDD 2 0.15}
        }
    }
} -result {{RIOT LEAKAGE short} {leakage: VDD and VSS are joined with EN low through XPA, XNA}}

test leakage-short-enable {a path from VDD to EN is a short as well} -body {
    leakage_test::refusal {
        leakage_test::analyse {
            {NA nfet ENB EN VSS 1 0.15}
            {PA pfet ENB EN VDD 2 0.15}
            {NB nfet EN ENB MID 1 0.15}
            {NC nfet MID ENB VDD 1 0.15}
        }
    }
} -result {{RIOT LEAKAGE short} {leakage: VDD and EN are joined with EN low through XNC, XNB}}

test leakage-missing-geometry {an off device of a model and length the table lacks is refused} -body {
    leakage_test::refusal {
        leakage_test::analyse {
            {NA nfet OUT EN VSS 1 0.77}
            {PA pfet OUT EN VDD 2 0.15}
        }
    }
} -result {{RIOT LEAKAGE geometry} {leakage: XNA: the device table has no sky130_fd_pr__nfet_01v8 of L 0.77 um; add one to char/devices.tcl}}

test leakage-garbled-terminal {a transistor without its gate fails} -body {
    set devices [leakage_test::list_of {{NA nfet OUT EN VSS 1 0.15}}]
    lset devices 0 [dict remove [lindex $devices 0] g]
    leakage_test::refusal {riot::leakage::analyse $devices {}}
} -result {{RIOT LEAKAGE device} {leakage: XNA: terminal g is missing or not one net}}

test leakage-garbled-width {a width with a unit suffix fails} -body {
    set devices [leakage_test::list_of {{NA nfet OUT EN VSS 1 0.15}}]
    lset devices 0 [dict replace [lindex $devices 0] w 1u]
    leakage_test::refusal {riot::leakage::analyse $devices {}}
} -result {{RIOT LEAKAGE device} {leakage: XNA: w is missing or not a positive size in um}}

test leakage-garbled-entry {an entry that is not a dict fails} -body {
    leakage_test::refusal {riot::leakage::analyse {{name NA kind}} {}}
} -result {{RIOT LEAKAGE device} {leakage: the top list: the entry 'name NA kind' is not a device dict with a name and a kind}}

test leakage-garbled-kind {an unknown device kind fails} -body {
    set devices [leakage_test::list_of {{NA nfet OUT EN VSS 1 0.15}}]
    lset devices 0 [dict replace [lindex $devices 0] kind nfet_hvt]
    leakage_test::refusal {riot::leakage::analyse $devices {}}
} -result {{RIOT LEAKAGE device} {leakage: XNA: unknown kind 'nfet_hvt'}}

test leakage-block-ports {a block with fewer nets than its cell has ports fails} -body {
    set devices {}
    riot::netlist::block devices INV inverter {EN OUT}
    set cells [dict create inverter [list {VDD VSS IN OUT} [leakage_test::list_of {{N nfet OUT IN VSS 1 0.15}}]]]
    leakage_test::refusal {riot::leakage::analyse $devices $cells}
} -result {{RIOT LEAKAGE device} {leakage: XINV: 2 nets for the 4 ports of inverter}}

test leakage-block-unknown {a block of a cell without a device list fails} -body {
    set devices {}
    riot::netlist::block devices INV inverter {VDD VSS EN OUT}
    leakage_test::refusal {riot::leakage::analyse $devices {}}
} -result {{RIOT LEAKAGE device} {leakage: XINV: no device list for cell 'inverter'}}

# Hierarchy
test leakage-block {a block's devices take hierarchical names, its ports the outer nets and its own nets a prefix} -body {
    set inner [leakage_test::list_of {
        {N nfet MID IN VSS 1 0.15}
        {P pfet MID IN VDD 2 0.15}
        {NO nfet OUT MID VSS 1 0.15}
        {PO pfet OUT MID VDD 2 0.15}
    }]
    set devices {}
    riot::netlist::block devices BUF buffer {VDD VSS EN Y}
    riot::netlist::capacitor devices CY Y VSS 10 10
    set cells [dict create buffer [list {VDD VSS IN OUT} $inner]]
    set flat [riot::leakage::flatten $devices $cells]
    set analysis [riot::leakage::analyse $devices $cells]
    list [lmap device $flat {list [dict get $device name] [dict get $device d] [dict get $device g]}] \
        [leakage_test::leaking $analysis] [dict get $analysis levels XBUF.MID] [dict get $analysis levels Y]
} -result {{{XBUF.XN XBUF.MID EN} {XBUF.XP XBUF.MID EN} {XBUF.XNO Y XBUF.MID} {XBUF.XPO Y XBUF.MID}} {XBUF.XN XBUF.XPO} 1 0}

# Geometry choice and the largest contributors
test leakage-geometry-width {the table geometry of the same model and length nearest in finger width is used} -body {
    lmap row {
        {LA pfet_lvt Q EN VDD 2.52 0.35}
        {JP pfet_lvt Q EN VDD 1 0.35}
        {W nfet Q EN VDD 2.2 1}
    } {
        set device [lindex [leakage_test::list_of [list $row]] 0]
        dict set device name X[dict get $device name]
        riot::leakage::geometry $device
    }
} -result {{latch_p_w2p52_l0p35 2.52} {inverter_p_w1_l0p35 1} {nref_w2_l1 2}}

test leakage-geometry-fingers {a multi-finger device is matched by its finger width and scaled by its total width} -body {
    set devices {}
    riot::netlist::fingers devices D pfet_lvt 4 VSS VDD VDD VDD 16 4
    set analysis [riot::leakage::analyse $devices {}]
    set device [lindex [dict get $analysis leaking] 0]
    list [dict get $device geometry] [dict get $device scale]
} -result {pmos_mirror_w16_l4 4.0}

test leakage-largest-first {the wider of two leaking devices is reported first when it is listed first} -body {
    set analysis [leakage_test::analyse {
        {NB nfet OUT EN VSS 3 0.15}
        {NA nfet OUT EN VSS 1 0.15}
        {PA pfet OUT VSS VDD 2 0.15}
    }]
    lmap pair [riot::leakage::largest $analysis tt 27 2] {lindex $pair 0}
} -result {XNB XNA}

test leakage-largest-last {the wider of two leaking devices is reported first when it is listed last} -body {
    set analysis [leakage_test::analyse {
        {NA nfet OUT EN VSS 1 0.15}
        {NB nfet OUT EN VSS 3 0.15}
        {PA pfet OUT VSS VDD 2 0.15}
    }]
    lmap pair [riot::leakage::largest $analysis tt 27 1] {lindex $pair 0}
} -result {XNB}

test leakage-verdict {sums just past the target and the row} -body {
    lmap sum {9.9e-9 10.1e-9 99.9e-9 100.1e-9} {riot::leakage::verdict $sum}
} -result {{within the target} {within the row, over the target} {within the row, over the target} {over the row}}

# The sizer's report for osc_pair
file delete -force $leakage_test::scratch
set leakage_test::spec [riot::spec::load [file join $leakage_test::root specs $leakage_test::specName]]
set leakage_test::views [riot::views::build $leakage_test::spec $leakage_test::specName]
riot::views::write [file join $leakage_test::scratch views] $leakage_test::views
set leakage_test::report [split [dict get $leakage_test::views pair_sizes.txt] \n]

test leakage-report-sections {the report carries the stamp, the tt 27 C sum, a row for each corner and the largest contributors} -body {
    set sum [lsearch -inline -regexp $leakage_test::report {^power_down +[0-9.]+ nA at tt and 27 C, row 100 nA, target 10 nA}]
    set corners [lsearch -all -inline -regexp $leakage_test::report {^(tt|ss|ff|sf|fs) +[0-9.]+ +[0-9.]+ +[0-9.]+$}]
    set largest [lsearch -all -inline -regexp $leakage_test::report {^X\S+ +[0-9.]+ +\S+/\S+ +\S+ x}]
    list [string match "# Generated by tclsh bin/riot-sizer $leakage_test::specName*" [lindex $leakage_test::report 0]] \
        [expr {$sum ne ""}] [llength $corners] [llength $largest]
} -result {1 1 5 10}

# Compare the tt 27 C sum with an ngspice operating point of the schematic
#
# The switch-level pass reads XTB with its gate at 0 V. In the circuit the
# cut target branch leaks into the diode node A and lifts it to about 0.22 V,
# so XTB draws some 4.8 nA more. Measured on this design: 22.7 nA summed
# against 27.4 nA simulated, 17% under.
test leakage-against-ngspice {the tt 27 C sum lies within 35% of the simulated supply current with EN low} -body {
    set folder [file join $leakage_test::scratch op]
    set lines {}
    foreach cell {cco ring_clock osc_pair} {
        lappend lines ".include \"[file join $leakage_test::scratch views $cell.spice]\""
    }
    lappend lines "VDD vdd 0 1.2" "VEN en 0 0" "ISINK iin 0 1e-6" "XDUT vdd 0 en iin cco_out clk_out osc_pair"
    lappend lines .control op {let supply_off = -i(vdd)} {echo "supply_off = $&supply_off"} .endc
    bench::write_deck $folder "riot osc_pair supply current with EN low" tt 27 $lines
    lassign [dict get [bench::run_all [list [list "osc_pair op" $folder]] 1 leakage] "osc_pair op"] status log
    if {$status ne "ok"} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set simulated [dict get [bench::values $log supply_off "osc_pair op"] supply_off]
    regexp {^power_down +([0-9.]+) nA} [lsearch -inline $leakage_test::report power_down*] -> summed
    set error [expr {100.0 * ($summed * 1e-9 / $simulated - 1.0)}]
    puts [format "    summed %.1f nA, simulated %.1f nA, %+.0f%%" $summed [expr {1e9 * $simulated}] $error]
    expr {abs($error) <= 35.0 ? "within 35%" : [format "%.1f nA against %.1f nA simulated" $summed [expr {1e9 * $simulated}]]}
} -result {within 35%}

# Cost a gate on a node that only leakage holds
#
# The off PMOS cut K leaks into M, and the PMOS F from M to VSS holds M near
# its threshold, about 0.5 V, not at 0 V. The lvt NMOS N with its gate on M
# then conducts microamps. The switch-level pass gives M level 0 and costs
# N at Vgs 0, so the sum misses N. This is a listed miss.
test leakage-weak-node {a gate on a node held only by leakage is costed within a factor of 2 of an operating point} -constraints knownMiss -body {
    set rows {
        {K pfet M VDD VDD 1 1}
        {F pfet VSS VSS M 0.42 1}
        {N nfet_lvt VDD M OUT 10 1}
        {R nfet OUT VDD VSS 1 1}
    }
    set summed [riot::leakage::total [leakage_test::analyse $rows] tt 27]
    set folder [file join $leakage_test::scratch weak]
    set lines {"VDD vdd 0 1.2"}
    foreach row $rows {
        lassign $row name kind drain gate source width length
        set body [expr {[string match p* $kind] ? "vdd" : "0"}]
        set nets [lmap net [list $drain $gate $source] {string map {vss 0} [string tolower $net]}]
        lappend lines "X$name [join $nets] $body [dict get $riot::netlist::models $kind] W=$width L=$length"
    }
    lappend lines .control op {let supply = -i(vdd)} {echo "supply = $&supply"} .endc
    bench::write_deck $folder "riot node held by leakage" tt 27 $lines
    lassign [dict get [bench::run_all [list [list "weak node" $folder]] 1 leakage] "weak node"] status log
    if {$status ne "ok"} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set simulated [dict get [bench::values $log supply "weak node"] supply]
    puts [format "    summed %.3g A, simulated %.3g A" $summed $simulated]
    expr {$summed > 0.5 * $simulated && $summed < 2.0 * $simulated}
} -result 1

file delete -force $leakage_test::scratch
::tcltest::cleanupTests
