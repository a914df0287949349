# Flip-flop edge comparison tests
package require tcltest
namespace import ::tcltest::test

namespace eval edges_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases edges]
    variable scratch /tmp/riot-tests-[pid]-edges
}
source [file join $edges_test::root lib riot edges.tcl]
puts "edges.test: waveform reading, edge records and their comparison on hand-made cases"

proc edges_test::path {name} {
    variable cases
    return [file join $cases $name]
}

proc edges_test::reference {} {
    return [riot::edges::read_record [path reference.rec]]
}

# Move one edge of a node by a time
proc edges_test::moved {record name index delta} {
    set edges [dict get $record edges $name]
    lassign [lindex $edges $index] sense time
    lset edges $index [list $sense [expr {$time + $delta}]]
    dict set record edges $name $edges
    return $record
}

# Add an edge to a node, keeping its edges in time order
proc edges_test::added {record name sense time} {
    set edges [dict get $record edges $name]
    lappend edges [list $sense $time]
    dict set record edges $name [lsort -real -index 1 $edges]
    return $record
}

# Round the times of a node's edges for comparison
proc edges_test::rounded {edges} {
    return [lmap edge $edges {list [lindex $edge 0] [format %.4g [lindex $edge 1]]}]
}

file delete -force $edges_test::scratch
file mkdir $edges_test::scratch

# Read waveform files
test edges-data-read {a wrdata file reads into time and short column names} -body {
    set data [riot::edges::read_data [edges_test::path run.txt]]
    list [dict keys $data] [llength [dict get $data time]] [lindex [dict get $data word0] end]
} -result {{time en start word0} 9 1.00000000e-01}

test edges-data-missing {a missing wrdata file fails} -body {
    riot::edges::read_data [edges_test::path absent.txt]
} -returnCodes error -match glob -result {cannot read the waveform file */absent.txt}

test edges-data-garbled {a garbled value fails} -body {
    riot::edges::read_data [edges_test::path garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 7: "6.2000x000e-01" is not a number}

test edges-data-nan {a value of nan fails} -body {
    riot::edges::read_data [edges_test::path nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 7: "nan" is not a number}

test edges-data-short-row {a row with a value missing fails} -body {
    riot::edges::read_data [edges_test::path short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt line 7: 3 values where the header names 4}

test edges-data-no-time {a header that does not begin with time fails} -body {
    riot::edges::read_data [edges_test::path no_time.txt]
} -returnCodes error -match glob -result {*no_time.txt: the first line must name time and the vectors, not*}

test edges-data-twice {two columns of one short name fail} -body {
    riot::edges::read_data [edges_test::path twice.txt]
} -returnCodes error -match glob -result {*twice.txt: two columns share a name}

test edges-data-one-row {a file of one time point fails} -body {
    riot::edges::read_data [edges_test::path one_row.txt]
} -returnCodes error -match glob -result {*one_row.txt holds fewer than two time points}

test edges-data-backwards {time points out of order fail} -body {
    riot::edges::record [riot::edges::read_data [edges_test::path backwards.txt]] 1.2
} -returnCodes error -result {the time points go backwards at 4.00000000e-09 s}

# Find edges
test edges-record-edge {an edge is timed where the node crosses the middle level} -body {
    set record [riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2]
    edges_test::rounded [dict get $record edges en]
} -result {{rise 1.5e-09}}

test edges-record-runt {a runt that turns back inside the band is no edge} -body {
    set record [riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2]
    edges_test::rounded [dict get $record edges start]
} -result {{rise 5.75e-09}}

test edges-record-noise {noise at the middle level gives one edge at its last crossing} -body {
    set record [riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2]
    list [edges_test::rounded [dict get $record edges word0]] [dict get $record final word0]
} -result {{{fall 5.5e-09}} 1.00000000e-01}

test edges-record-bad-supply {a supply that is not a positive number fails} -body {
    riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] nan
} -returnCodes error -result {the supply must be a positive voltage, not "nan"}

# Start a record after the power-up state
test edges-record-from {a record from a time leaves out the edges before it} -body {
    set record [riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2 1.5e-9]
    list [dict get $record edges en] [edges_test::rounded [dict get $record edges start]]
} -result {{} {{rise 5.75e-09}}}

test edges-record-from-between {a node between the rails at the start time fails} -body {
    riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2 2.5e-9
} -returnCodes error -result {start is at 0.700 V at 3e-09 s, between the rails}

test edges-record-from-rail-inside {a node 0.119 V above VSS at the start time passes} -body {
    set data {time {0 1e-9 2e-9} gate {0.119 0.119 1.2}}
    edges_test::rounded [dict get [riot::edges::record $data 1.2 0] edges gate]
} -result {{rise 1.445e-09}}

test edges-record-from-rail-past {a node 0.121 V above VSS at the start time fails} -body {
    set data {time {0 1e-9 2e-9} gate {0.121 0.121 1.2}}
    riot::edges::record $data 1.2 0
} -returnCodes error -result {gate is at 0.121 V at 0 s, between the rails}

test edges-record-from-late {a start time at the end of the run fails} -body {
    riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2 7.5e-9
} -returnCodes error -result {the run ends at 8.00000000e-09 s, too soon for a record from 7.5e-9 s}

# Read and write records
test edges-record-text {a record written as text reads back the same} -body {
    set record [riot::edges::record [riot::edges::read_data [edges_test::path run.txt]] 1.2]
    set path [file join $edges_test::scratch run.rec]
    set channel [open $path w]
    puts -nonewline $channel [riot::edges::format_record $record "# run.txt"]
    close $channel
    set again [riot::edges::read_record $path]
    list [dict get $again end] [edges_test::rounded [dict get $again edges start]] [dict get $again final en]
} -result {8e-9 {{rise 5.75e-09}} 1.2}

test edges-record-text-edges {every edge of a record file reads under its own node} -body {
    set record [edges_test::reference]
    list [llength [dict keys [dict get $record edges]]] [llength [dict get $record edges cco_out]] [dict get $record edges done]
} -result {24 31 {{rise 3.132e-6}}}

test edges-record-missing {a missing record fails} -body {
    riot::edges::read_record [edges_test::path absent.rec]
} -returnCodes error -match glob -result {cannot read the edge record */absent.rec}

test edges-record-garbled {a garbled number in a record fails} -body {
    riot::edges::read_record [edges_test::path garbled.rec]
} -returnCodes error -match glob -result {*garbled.rec line 3: cannot read "end 4.0000x0e-06"}

test edges-record-sense {an edge that is neither rise nor fall fails} -body {
    riot::edges::read_record [edges_test::path sense.rec]
} -returnCodes error -match glob -result {*sense.rec line 79: cannot read "edge gate rose 1.401000e-06"}

test edges-record-no-end {a record without its end line fails} -body {
    riot::edges::read_record [edges_test::path no_end.rec]
} -returnCodes error -match glob -result {*no_end.rec has no end line}

# Give each edge its cause
test edges-cause-latest {the latest edge among the causes is taken, clock first} -body {
    set record {vdd 1.2 end 2e-8 edges {seen {{fall 1e-8}} clk_out {{rise 5e-9}} en {{fall 8e-9}}} final {}}
    lassign [lindex [riot::edges::attribute $record seen] 0] sense time node cause ordinal delay
    list $node $cause $ordinal [format %.3g $delay]
} -result {en fall 1 2e-09}

test edges-cause-latest-other-order {the latest edge among the causes is taken, EN first} -body {
    set record {vdd 1.2 end 2e-8 edges {seen {{fall 1e-8}} clk_out {{rise 8e-9}} en {{fall 5e-9}}} final {}}
    lassign [lindex [riot::edges::attribute $record seen] 0] sense time node cause ordinal delay
    list $node $cause $ordinal [format %.3g $delay]
} -result {clk_out rise 1 2e-09}

test edges-cause-none {an edge before every cause has none} -body {
    set record {vdd 1.2 end 2e-8 edges {seen {{rise 1e-9}} clk_out {{rise 5e-9}} en {}} final {}}
    riot::edges::attribute $record seen
} -result {{rise 1e-9 none none 0 0.0}}

test edges-cause-missing-node {a record without a cause node fails} -body {
    set record {vdd 1.2 end 2e-8 edges {seen {{rise 1e-8}} clk_out {{rise 5e-9}}} final {}}
    riot::edges::attribute $record seen
} -returnCodes error -result {the run has no node en, which can move seen}

# Compare runs
test edges-compare-same {a run agrees with itself} -body {
    riot::edges::compare [edges_test::reference] [edges_test::reference]
} -result {}

test edges-compare-delay-inside {a delay 0.999 ns longer passes} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] gate 0 0.999e-9]
} -result {}

test edges-compare-delay-past {a delay 1.001 ns longer fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] gate 0 1.001e-9]
} -result {{gate: rise 2.001 ns after clk_out rise 2, against the reference's 1.000 ns}}

test edges-compare-delay-past-shorter {a delay 1.001 ns shorter fails} -body {
    riot::edges::compare [edges_test::moved [edges_test::reference] gate 0 1.001e-9] [edges_test::reference]
} -result {{gate: rise 1.000 ns after clk_out rise 2, against the reference's 2.001 ns}}

test edges-compare-falling-clock {a flip-flop that switches on the falling clock edge fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] gate 0 500e-9]
} -result {{gate: rise 501.000 ns after clk_out rise 2, against the reference's 1.000 ns}}

test edges-compare-cco-inside {a CCO frequency 0.0194% low passes} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] cco_out 26 0.34e-9]
} -result {}

test edges-compare-cco-past {a CCO frequency 0.0206% low fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] cco_out 26 0.36e-9]
} -result {{f_cco: 3.99918e+06 Hz against the reference's 4e+06 Hz, -0.0206% apart}}

test edges-compare-cco-past-high {a CCO frequency 0.0206% high fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] cco_out 26 -0.36e-9]
} -result {{f_cco: 4.00082e+06 Hz against the reference's 4e+06 Hz, 0.0206% apart}}

test edges-compare-clock-inside {a clock frequency 0.0195% low passes} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] clk_out 7 0.39e-9]
} -result {}

test edges-compare-clock-past {a clock frequency 0.0205% low fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] clk_out 7 0.41e-9]
} -result {{f_clk: 999795 Hz against the reference's 1e+06 Hz, -0.0205% apart}}

test edges-compare-clock-past-high {a clock frequency 0.0205% high fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] clk_out 7 -0.41e-9]
} -result {{f_clk: 1.00021e+06 Hz against the reference's 1e+06 Hz, 0.0205% apart}}

test edges-compare-extra {an extra edge fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::added [edges_test::reference] periods_2 fall 3.951e-6]
} -result {{periods_2: 2 edges against the reference's 1}}

test edges-compare-missing {a missing edge fails} -body {
    set candidate [edges_test::reference]
    dict set candidate edges word2 {}
    riot::edges::compare [edges_test::reference] $candidate
} -result {{word2: 0 edges against the reference's 1}}

test edges-compare-late-synchroniser {a synchroniser that takes the gate one CCO edge late fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::moved [edges_test::reference] sync1 0 250e-9]
} -result {{sync1: rise after cco_out rise 8, against the reference's rise after cco_out rise 7}}

test edges-compare-done-cause {DONE raised by the timeout instead of ready fails} -body {
    riot::edges::compare [edges_test::reference] [edges_test::added [edges_test::reference] timeout rise 3.1315e-6]
} -result {{timeout: 1 edges against the reference's 0} {done: rise after timeout rise 1, against the reference's rise after ready rise 1}}

test edges-compare-word {a different word fails} -body {
    set candidate [edges_test::reference]
    dict set candidate final word0 1.2
    riot::edges::compare [edges_test::reference] $candidate
} -result {{word: 5 against the reference's 4}}

test edges-compare-missing-node {a candidate without a node fails} -body {
    set candidate [edges_test::reference]
    dict unset candidate edges ready
    riot::edges::compare [edges_test::reference] $candidate
} -returnCodes error -result {the candidate run has no node ready}

test edges-compare-few-clocks {a run with too few clock rises for a frequency fails} -body {
    set candidate [edges_test::reference]
    dict set candidate edges clk_out [lrange [dict get $candidate edges clk_out] 0 4]
    riot::edges::frequencies $candidate
} -returnCodes error -result {clk_out has 2 rising edges, too few for its frequency}

# Read the word
test edges-word-low-inside {a bit 0.119 V above VSS reads 0} -body {
    set record [edges_test::reference]
    dict set record final word0 0.119
    riot::edges::word $record
} -result 4

test edges-word-low-past {a bit 0.121 V above VSS fails} -body {
    set record [edges_test::reference]
    dict set record final word0 0.121
    riot::edges::word $record
} -returnCodes error -result {word0 ends at 0.121 V, between the rails of a 1.2 V supply}

test edges-word-high-inside {a bit 0.119 V below VDD reads 1} -body {
    set record [edges_test::reference]
    dict set record final word2 1.081
    riot::edges::word $record
} -result 4

test edges-word-high-past {a bit 0.121 V below VDD fails} -body {
    set record [edges_test::reference]
    dict set record final word2 1.079
    riot::edges::word $record
} -returnCodes error -result {word2 ends at 1.079 V, between the rails of a 1.2 V supply}

test edges-compare-between-rails {a candidate with a bit between the rails fails} -body {
    set candidate [edges_test::reference]
    dict set candidate final word2 0.6
    riot::edges::compare [edges_test::reference] $candidate
} -returnCodes error -result {word2 ends at 0.600 V, between the rails of a 1.2 V supply}

file delete -force $edges_test::scratch
::tcltest::cleanupTests
