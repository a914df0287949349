# Top bench simulator setting tests
package require tcltest
namespace import ::tcltest::test

namespace eval settings_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Setting the top bench uses, one the comparison must reject, and one
    # that agreed with the reference on the whole pair but not on this deck
    #
    # No setting cheaper than the reference agreed with it both on the whole
    # pair at both corners and on this deck, so the top bench runs at the
    # reference setting itself and this test holds it to its recorded run.
    variable setting reference
    variable rejected trap5_klu_trtol3
    variable candidate gear5_klu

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

# Make a measured stimulus that matches its own edges exactly
proc settings_test::ideal {} {
    set measured [dict create step 10e-12 points [expr {round($readout_edges::stop / 10e-12)}]]
    foreach source {en clk_out cco_out} {
        set edges {}
        foreach edge [dict get [readout_edges::stimulus] $source edges] {
            set sense [lindex $edge 0]
            lappend edges [list $sense 0.0 [lindex [readout_edges::rates $source] [expr {$sense eq "rise" ? 0 : 1}]]]
        }
        dict set measured $source $edges
    }
    return $measured
}

# Move one measured edge's 50% time or 10-90% time by a time
proc settings_test::moved {measured source index kind delta} {
    set edges [dict get $measured $source]
    set position [expr {$kind eq "offset" ? 1 : 2}]
    lset edges $index $position [expr {[lindex $edges $index $position] + $delta}]
    dict set measured $source $edges
    return $measured
}

# Measure the stimulus alone in ngspice and print its worst edges
proc settings_test::measure {form} {
    variable scratch
    set measured [readout_edges::measure_sources $form 10e-12 [file join $scratch stimulus_$form]]
    foreach source {en clk_out cco_out} {
        set worst [readout_edges::worst $measured $source]
        puts [format "    %s %s: worst 50%% time %.3f ps (%s), worst 10-90%% time %.3f ps (%s)" $form $source \
            [expr {[lindex [dict get $worst offset] 0] * 1e12}] [lindex [dict get $worst offset] 1] \
            [expr {[lindex [dict get $worst width] 0] * 1e12}] [lindex [dict get $worst width] 1]]
    }
    puts "    $form: [dict get $measured points] timepoints at a 10 ps largest step over [format %g $readout_edges::stop] s"
    return $measured
}

file delete -force $settings_test::scratch
file mkdir $settings_test::scratch

# Check the stimulus
test settings-stimulus-margin {every CCO rise lies at least 20 ns from every clock rise} -body {
    set margin [readout_edges::margin]
    puts [format "    least distance %.1f ns" [expr {$margin * 1e9}]]
    expr {$margin >= 20e-9}
} -result 1

# Check the stimulus check on hand-made measurements
test settings-sources-ideal {a stimulus that matches its own edges has no problems} -body {
    readout_edges::check_sources [settings_test::ideal]
} -result {}

test settings-sources-offset {a 50% time 3.1 ps late fails and one 2.9 ps early passes} -body {
    list \
        [readout_edges::check_sources [settings_test::moved [settings_test::ideal] cco_out 4 offset 3.1e-12]] \
        [readout_edges::check_sources [settings_test::moved [settings_test::ideal] cco_out 4 offset -2.9e-12]]
} -result {{{cco_out rise 3: 50% time 3.10 ps from the stimulus's}} {}}

test settings-sources-width {a 10-90% time 3.1 ps short fails and one 2.9 ps long passes} -body {
    list \
        [readout_edges::check_sources [settings_test::moved [settings_test::ideal] clk_out 0 width -3.1e-12]] \
        [readout_edges::check_sources [settings_test::moved [settings_test::ideal] clk_out 0 width 2.9e-12]]
} -result {{{clk_out fall 1: 10-90% time 3.10 ps from the stimulus's}} {}}

test settings-sources-worst {the worst edge is reported whichever comes first} -body {
    set early [settings_test::moved [settings_test::moved [settings_test::ideal] cco_out 0 offset -4e-12] cco_out 1 offset 3.5e-12]
    set late [settings_test::moved [settings_test::moved [settings_test::ideal] cco_out 0 offset 3.5e-12] cco_out 1 offset -4e-12]
    list [readout_edges::check_sources $early] [readout_edges::check_sources $late]
} -result {{{cco_out rise 1: 50% time 4.00 ps from the stimulus's}} {{cco_out fall 1: 50% time 4.00 ps from the stimulus's}}}

test settings-sources-points {21 timepoints beyond stop / step fail and 20 pass} -body {
    set measured [settings_test::ideal]
    set base [dict get $measured points]
    list \
        [readout_edges::check_sources [dict replace $measured points [expr {$base + 21}]]] \
        [readout_edges::check_sources [dict replace $measured points [expr {$base + 20}]]]
} -result {{{21 timepoints beyond stop / step, so ngspice set breakpoints}} {}}

test settings-sources-missing {a measured stimulus without a source fails} -body {
    readout_edges::check_sources [dict remove [settings_test::ideal] clk_out]
} -returnCodes error -result {the measured stimulus has no clk_out}

test settings-sources-garbled {a measured stimulus with an edge missing or of the wrong sense fails} -body {
    set measured [settings_test::ideal]
    set short [dict replace $measured cco_out [lrange [dict get $measured cco_out] 0 end-1]]
    set swapped [dict replace $measured en [list [list fall 0.0 0.571e-9]]]
    list [catch {readout_edges::check_sources $short} first] $first [catch {readout_edges::check_sources $swapped} second] $second
} -result {1 {cco_out has 30 measured edges against the stimulus's 31} 1 {en edge 1 is a fall against the stimulus's rise}}

# Check the stimulus in ngspice
test settings-stimulus-ngspice {the stimulus keeps its 50% and 10-90% times within 3 ps and sets no breakpoints} -body {
    readout_edges::check_sources [settings_test::measure smooth]
} -result {}

test settings-stimulus-pwl {the same check finds the breakpoints of the PWL form} -body {
    readout_edges::check_sources [settings_test::measure pwl]
} -match glob -result {{* timepoints beyond stop / step, so ngspice set breakpoints}}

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

# Compare the candidate that agreed on the whole pair
#
# gear5_klu agreed with the reference on the extracted pair at tt, 27 C and
# at ss, -40 C, but reads a word of 8 on this deck and raises DONE one CCO
# edge early. These three stay listed misses, because a 5 ns step decides
# the flip-flops on where the edges fall between its timepoints.
test settings-candidate {the candidate gives the reference's flip-flop edges, word and frequencies} -constraints knownMiss -body {
    settings_test::differences $settings_test::candidate
} -result {}

test settings-candidate-word {the candidate's word counts the CCO rises while the gate is open} -constraints knownMiss -body {
    settings_test::word_check [settings_test::run $settings_test::candidate]
} -result {0 1}

test settings-candidate-done {the candidate's DONE rises one CCO edge after the last count} -constraints knownMiss -body {
    settings_test::done_check [settings_test::run $settings_test::candidate]
} -result {1 1 1}

# Show that the comparison rejects a coarse setting
test settings-rejected {the comparison reports differences at a setting it must reject} -body {
    expr {[llength [settings_test::differences $settings_test::rejected]] > 0}
} -result 1

file delete -force $settings_test::scratch
::tcltest::cleanupTests
