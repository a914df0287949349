# Top bench simulator setting tests
package require tcltest
namespace import ::tcltest::test

namespace eval settings_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Setting the top bench is admitted to use, and one the comparison must reject
    variable setting trap5_klu
    variable rejected trap5_klu_reltol3

    variable reference [file join $root tests cases settings readout_reference.rec]
    variable scratch /tmp/riot-tests-[pid]-settings
    variable runs
}
source [file join $settings_test::root bench readout_edges.tcl]
source [file join $settings_test::root lib riot gates.tcl]
puts "settings.test: the readout alone at $settings_test::setting and at $settings_test::rejected against the committed reference run"

# Run the readout once at a setting and keep its record
proc settings_test::run {name} {
    variable runs
    variable scratch
    if {![info exists runs($name)]} {
        puts "    ngspice: readout at $name, [riot::top::option_line $name]"
        lassign [readout_edges::run $name [file join $scratch $name]] record seconds
        set rate [expr {$seconds / ($readout_edges::stop * 1e6)}]
        puts [format "    ngspice: %s finished in %.1f s, %.1f s per simulated us" $name $seconds $rate]
        set runs($name) $record
    }
    return $runs($name)
}

proc settings_test::reference {} {
    variable reference
    return [riot::edges::read_record $reference]
}

# Compare a run with the reference, printing every difference
proc settings_test::differences {name} {
    set differences [riot::edges::compare [reference] [run $name]]
    foreach difference $differences {
        puts "    $name: $difference"
    }
    return $differences
}

# Check a record's word against the stimulus
#
# Returns the word, the count of CCO rises while the gate is open, and
# whether the word is the real-valued count rounded down or up.
proc settings_test::word_check {record} {
    variable root
    set periods [dict get [riot::gates::sizes [file join $root views readout_sizes.txt]] periods]
    lassign [readout_edges::window $periods] count
    set real [expr {$periods * $readout_edges::clock_period * $readout_edges::cco_frequency}]
    set word [riot::edges::word $record]
    set rounded [expr {$word == int(floor($real)) || $word == int(ceil($real))}]
    puts [format "    word %d, %d CCO rises in the window, %.3f real-valued" $word $count $real]
    return [list [expr {$word - $count}] $rounded]
}

# Check that DONE rises once, on the CCO rise after the one that takes the last count
#
# Returns the count of DONE edges, whether its rise follows the last
# count, and whether it comes within 5 ns of the next CCO rise.
proc settings_test::done_check {record} {
    variable root
    set periods [dict get [riot::gates::sizes [file join $root views readout_sizes.txt]] periods]
    lassign [readout_edges::window $periods] count counted after
    set last [lindex $after 1]
    set next [lindex $after 2]
    set edges [dict get $record edges done]
    lassign [lindex $edges 0] sense time
    if {$sense ne "rise"} {
        error "DONE gives no rising edge: $edges"
    }
    puts [format "    DONE rises at %.4f us, the last count at %.4f us, the next CCO rise at %.4f us" \
        [expr {$time * 1e6}] [expr {$last * 1e6}] [expr {$next * 1e6}]]
    return [list [llength $edges] [expr {$time > $last}] [expr {$time > $next && $time < $next + 5e-9}]]
}

file delete -force $settings_test::scratch
file mkdir $settings_test::scratch

# Check the stimulus
test settings-stimulus-margin {every CCO rise lies at least 20 ns from every clock rise} -body {
    set margin [readout_edges::margin]
    puts [format "    least distance %.1f ns" [expr {$margin * 1e9}]]
    expr {$margin >= 20e-9}
} -result 1

# Check the reference run against the stimulus
test settings-reference-word {the reference word counts the CCO rises while the gate is open} -body {
    settings_test::word_check [settings_test::reference]
} -result {0 1}

test settings-reference-done {the reference DONE rises one CCO edge after the last count} -body {
    settings_test::done_check [settings_test::reference]
} -result {1 1 1}

# Compare the admitted setting with the reference
test settings-admitted {the admitted setting gives the reference's flip-flop edges, word and frequencies} -body {
    settings_test::differences $settings_test::setting
} -result {}

test settings-admitted-word {the admitted setting's word counts the CCO rises while the gate is open} -body {
    settings_test::word_check [settings_test::run $settings_test::setting]
} -result {0 1}

test settings-admitted-done {the admitted setting's DONE rises one CCO edge after the last count} -body {
    settings_test::done_check [settings_test::run $settings_test::setting]
} -result {1 1 1}

# Show that the comparison rejects a coarse setting
test settings-rejected {the comparison reports differences at a setting it must reject} -body {
    expr {[llength [settings_test::differences $settings_test::rejected]] > 0}
} -result 1

file delete -force $settings_test::scratch
::tcltest::cleanupTests
