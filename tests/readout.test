# Readout RTL and gate netlist tests
package require tcltest
namespace import ::tcltest::test

namespace eval readout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases readout]
    variable scratch /tmp/riot-tests-[pid]-readout
    variable models {primitives.v sky130_fd_sc_hd.v}
    variable keys {clock_first clock_period cco_first cco_period cco_last en_rise en_fall en_again stop}
    variable optional {cco_last en_fall en_again}
    variable compiled
    variable traces
}
source [file join $readout_test::root lib riot gates.tcl]
puts "readout.test: the readout RTL and its gate netlist under Icarus on the same stimulus"

# Find a tool, failing when it is not installed
proc readout_test::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return $path
}

proc readout_test::sizes {} {
    variable root
    return [riot::gates::sizes [file join $root views readout_sizes.txt]]
}

# Compile the testbench with one view of the readout and keep the simulation
proc readout_test::compile {name sources defines} {
    variable cases
    variable scratch
    file mkdir $scratch
    set output [file join $scratch $name.vvp]
    set width [dict get [sizes] width]
    puts "    iverilog: $name"
    set command [list [tool iverilog] -g2012 -DW=$width {*}$defines -o $output \
        [file join $cases readout_tb.v] {*}$sources]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed on $name: [string range $message 0 400]"
    }
    return $output
}

# Compile the RTL at a period count
proc readout_test::rtl {periods} {
    variable root
    variable compiled
    if {![info exists compiled(rtl,$periods)]} {
        set compiled(rtl,$periods) [compile rtl_m$periods [list [file join $root rtl readout.v]] [list -DM=$periods]]
    }
    return $compiled(rtl,$periods)
}

# Compile a gate netlist with the kit's cell models, functional and with a unit delay of 1 ns
proc readout_test::gates {netlist} {
    variable compiled
    variable models
    if {![info exists compiled(gates,$netlist)]} {
        if {![file readable $netlist]} {
            error "cannot read the gate netlist $netlist"
        }
        set folder [riot::gates::kit_file sky130A/libs.ref/sky130_fd_sc_hd/verilog]
        set sources [list $netlist {*}[lmap model $models {file join $folder $model}]]
        set name gates_[llength [array names compiled gates,*]]
        set compiled(gates,$netlist) [compile $name $sources {-DGATES -DFUNCTIONAL -DUNIT_DELAY=#1}]
    }
    return $compiled(gates,$netlist)
}

# Read a stimulus file into times in ps
proc readout_test::stimulus {name} {
    variable cases
    variable keys
    variable optional
    set channel [open [file join $cases $name.stim]]
    set text [read $channel]
    close $channel
    set times [dict create]
    foreach key $optional {
        dict set times $key 0
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s+([0-9]+(\.[0-9]{1,3})?)\s*$} $line -> key value]} {
            error "$name.stim line $number: cannot read \"$line\""
        }
        if {$key ni $keys} {
            error "$name.stim line $number: unknown key $key"
        }
        dict set times $key [expr {round($value * 1000)}]
    }
    foreach key $keys {
        if {![dict exists $times $key]} {
            error "$name.stim: no $key"
        }
    }
    check_stimulus $name $times
    return $times
}

# Refuse a stimulus whose CCO edge falls up to 1.5 ns before a clock edge, where the
# unit-delay cells would still be switching as the testbench samples, or whose EN
# edges or end come within 20 ns of a clock edge
proc readout_test::check_stimulus {name times} {
    dict with times {}
    if {$clock_first <= $en_rise + 20000} {
        error "$name.stim: the clock must start over 20 ns after EN rises"
    }
    set clock_edges {}
    for {set edge $clock_first} {$edge <= $stop} {incr edge [expr {$clock_period / 2}]} {
        lappend clock_edges $edge
    }
    foreach key {en_rise en_fall en_again stop} {
        set moment [dict get $times $key]
        foreach edge $clock_edges {
            if {$moment > 0 && abs($edge - $moment) < 20000} {
                error "$name.stim: $key is within 20 ns of the clock edge at $edge ps"
            }
        }
    }
    foreach cco [cco_edges $times] {
        foreach edge $clock_edges {
            if {$edge - $cco > 0 && $edge - $cco <= 1500} {
                error "$name.stim: the CCO edge at $cco ps is too close before the clock edge at $edge ps"
            }
        }
    }
}

proc readout_test::cco_edges {times} {
    dict with times {}
    set edges {}
    for {set edge $cco_first} {$edge <= $stop && ($cco_last == 0 || $edge <= $cco_last)} {incr edge $cco_period} {
        lappend edges $edge
    }
    return $edges
}

# Run one view on one stimulus; each trace line is kind, index, time, EN, word and DONE
proc readout_test::run {view name} {
    variable traces
    if {[info exists traces($view,$name)]} {
        return $traces($view,$name)
    }
    set arguments [dict values [dict map {key value} [stimulus $name] {string cat +$key=$value}]]
    puts "    vvp: $name on [file rootname [file tail $view]]"
    if {[catch {exec [tool vvp] -n $view {*}$arguments 2>@1} output]} {
        error "vvp failed on $name: [string range $output 0 400]"
    }
    set trace {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(clear|rise|fall|end) ([0-9]+) ([0-9]+) ([01x]) ([0-9]+|x) ([01x])$} $line -> kind index time en word done]} {
            error "$name: cannot read the simulation line \"$line\""
        }
        lappend trace [list $kind $index $time $en $word $done]
    }
    if {[lindex $trace end 0] ne "end"} {
        error "$name: the simulation did not reach its end"
    }
    set traces($view,$name) $trace
    return $trace
}

# Compare the gate netlist's trace with the RTL's line by line
proc readout_test::same {rtl gates} {
    if {[llength $rtl] != [llength $gates]} {
        return "[llength $gates] lines against the RTL's [llength $rtl]"
    }
    foreach a $rtl b $gates {
        if {$a ne $b} {
            return "gates \"$b\" against RTL \"$a\""
        }
    }
    return same
}

proc readout_test::final {trace} {
    return [lrange [lindex $trace end] 4 5]
}

# Find the rising edge after which DONE first reads high, and DONE just before it
proc readout_test::done_edge {trace} {
    foreach line $trace {
        lassign $line kind index time en word done
        if {$kind eq "rise"} {
            set before($index) $done
        }
        if {$kind eq "fall" && $done eq "1"} {
            return [list $before($index) $index]
        }
    }
    return none
}

# Give the first rising clock edge after a time
proc readout_test::rising_after {times moment} {
    dict with times {}
    set edges [expr {$moment < $clock_first ? 0 : ($moment - $clock_first) / $clock_period + 1}]
    return [expr {$clock_first + $edges * $clock_period}]
}

# Count what the counter should hold: every CCO edge in (r2, r(2+M)], or up to EN falling,
# that has two more CCO edges behind it to carry it through the synchronizer
proc readout_test::expected {name periods} {
    set times [stimulus $name]
    set period [dict get $times clock_period]
    set open [expr {[rising_after $times [dict get $times en_rise]] + $period}]
    set close [expr {$open + $periods * $period}]
    set fall [dict get $times en_fall]
    if {$fall > 0 && $fall < $close} {
        set close $fall
    }
    set edges [cco_edges $times]
    set count 0
    foreach edge [lrange $edges 0 end-2] {
        if {$edge > $open && $edge <= $close} {
            incr count
        }
    }
    return $count
}

# Check a word against the real count of the window: it must be its floor or its ceiling
proc readout_test::bounded {name periods word} {
    set times [stimulus $name]
    set real [expr {double($periods * [dict get $times clock_period]) / [dict get $times cco_period]}]
    if {$word == floor($real) || $word == ceil($real)} {
        return within
    }
    return "$word is off $real by more than a count"
}

# Synthesise the readout in a scratch project folder at a width and period count
proc readout_test::synthesise {folder width periods} {
    variable root
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder rtl] [file join $root rtl]
    set channel [open [file join $folder sizes.txt] w]
    puts $channel "count_width $width\nperiods $periods"
    close $channel
    set here [pwd]
    cd $folder
    set saved [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) /tmp
    set status [catch {
        exec [info nameofexecutable] [file join $root bin readout-gates] setup sizes.txt build/readout
        exec [tool yosys] -q -l build/readout/synth.log -s rtl/synth.ys
    } message]
    if {$saved eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $saved
    }
    cd $here
    if {$status} {
        error "synthesis in $folder failed: [string range $message 0 400]"
    }
    return [file join $folder build readout readout_gates.v]
}

proc readout_test::read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

file delete -force $readout_test::scratch
set readout_test::netlist [file join $readout_test::root build readout readout_gates.v]

# Sizes and synthesis
test readout-sizes {the cases' hand figures are worked for the sizes file's W = 8 and M = 1} -body {
    dict values [readout_test::sizes]
} -result {8 1}

test readout-synth-m3 {two syntheses at M = 3 give the same netlist, byte for byte} -body {
    puts "    synthesising W = 8, M = 3 twice"
    set first [readout_test::synthesise [file join $readout_test::scratch m3] 8 3]
    set second [readout_test::synthesise [file join $readout_test::scratch m3_again] 8 3]
    expr {[readout_test::read_file $first] eq [readout_test::read_file $second] ? "identical" : "different"}
} -result identical

# Exactly M periods
#
# Hand check: a 12.5 MHz CCO (80 ns) in one 6 us clock period gives 6000 / 80 = 75
# edges, and in three periods 225. The CCO edges sit at 40 ns + k 80 ns and the
# gate opens on r2 at 9 us, so no edge meets a gate edge.
test readout-periods-rtl {the RTL counts 75 CCO edges in one clock period} -body {
    set trace [readout_test::run [readout_test::rtl 1] periods]
    list {*}[readout_test::final $trace] [readout_test::expected periods 1]
} -result {75 1 75}

test readout-periods-gates {the gate netlist counts the same 75, line for line with the RTL} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] periods]
    list {*}[readout_test::final $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] periods] $trace]
} -result {75 1 same}

test readout-periods-m3-rtl {the RTL at M = 3 counts 225 edges in three periods} -body {
    set trace [readout_test::run [readout_test::rtl 3] periods]
    list {*}[readout_test::final $trace] [readout_test::expected periods 3]
} -result {225 1 225}

test readout-periods-m3-gates {a gate netlist synthesised at M = 3 counts the same 225, line for line} -body {
    set netlist [file join $readout_test::scratch m3 build readout readout_gates.v]
    set trace [readout_test::run [readout_test::gates $netlist] periods]
    list {*}[readout_test::final $trace] [readout_test::same [readout_test::run [readout_test::rtl 3] periods] $trace]
} -result {225 1 same}

# DONE
test readout-done-rtl {DONE is low before r5 and high after it, at r(2 + M + 2) for M = 1} -body {
    readout_test::done_edge [readout_test::run [readout_test::rtl 1] periods]
} -result {0 5}

test readout-done-gates {the gate netlist raises DONE at r5 too} -body {
    readout_test::done_edge [readout_test::run [readout_test::gates $readout_test::netlist] periods]
} -result {0 5}

test readout-done-m3-rtl {at M = 3 DONE rises at r7} -body {
    readout_test::done_edge [readout_test::run [readout_test::rtl 3] periods]
} -result {0 7}

test readout-done-m3-gates {the M = 3 gate netlist raises DONE at r7 too} -body {
    readout_test::done_edge [readout_test::run [readout_test::gates [file join $readout_test::scratch m3 build readout readout_gates.v]] periods]
} -result {0 7}

# Clear on EN rise
proc readout_test::clear_check {view} {
    set trace [run $view clear]
    set clears [lsearch -all -index 0 $trace clear]
    if {[llength $clears] != 2} {
        return "[llength $clears] clear lines"
    }
    set second [lindex $clears 1]
    return [list {*}[lrange [lindex $trace $second-1] 4 5] {*}[lrange [lindex $trace $second] 4 5]]
}

test readout-clear-rtl {a second EN rise clears a word of 75 and DONE before any clock edge} -body {
    readout_test::clear_check [readout_test::rtl 1]
} -result {75 1 0 0}

test readout-clear-gates {the gate netlist clears them too, line for line with the RTL} -body {
    set view [readout_test::gates $readout_test::netlist]
    list {*}[readout_test::clear_check $view] [readout_test::same [readout_test::run [readout_test::rtl 1] clear] [readout_test::run $view clear]]
} -result {75 1 0 0 same}

# Blanked first period
test readout-blanked-rtl {CCO edges between r1 and r2, the last on r2, are not counted, and the timeout raises DONE at r7} -body {
    list {*}[readout_test::final [readout_test::run [readout_test::rtl 1] blanked]] [readout_test::expected blanked 1]
} -result {0 1 0}

test readout-blanked-gates {the gate netlist counts none of them either} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] blanked]
    list {*}[readout_test::final $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] blanked] $trace]
} -result {0 1 same}

# Hold through EN low
proc readout_test::held {trace} {
    set values {}
    foreach line $trace {
        if {[lindex $line 3] eq "0"} {
            lappend values [lrange $line 4 5]
        }
    }
    return [list [expr {[llength $values] > 10}] [lsort -unique $values]]
}

test readout-hold-rtl {the word and DONE hold through EN low while the clock and CCO run on} -body {
    readout_test::held [readout_test::run [readout_test::rtl 1] hold]
} -result {1 {{75 1}}}

test readout-hold-gates {the gate netlist holds them too} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] hold]
    list {*}[readout_test::held $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] hold] $trace]
} -result {1 {{75 1}} same}

# DONE behind the last count
#
# A CCO slower than the clock carries its last count through the
# synchronizer later than two clock periods after the gate closes. DONE
# waits for it, so the word read at DONE is the final one.
proc readout_test::word_at_done {trace} {
    foreach line $trace {
        if {[lindex $line 5] eq "1"} {
            return [lindex $line 4]
        }
    }
    return "no DONE"
}

test readout-done-final-slow-cco {with the slowest CCO and the fastest clock the word is final when DONE rises} -body {
    set trace [readout_test::run [readout_test::rtl 1] slow_cco]
    list [readout_test::word_at_done $trace] [lindex [readout_test::final $trace] 0]
} -result {1 1}

test readout-done-final-slow-cco-gates {the gate netlist waits for the last count too} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] slow_cco]
    list [readout_test::word_at_done $trace] [lindex [readout_test::final $trace] 0] \
        [readout_test::same [readout_test::run [readout_test::rtl 1] slow_cco] $trace]
} -result {1 1 same}

# CCO stopping inside the window
#
# Hand check: the edges from 9.04 to 11.96 us are 37, and the last two of
# them are still in the synchronizer when the CCO stops, so the word is 35.
test readout-stalled-rtl {a CCO that stops inside the window leaves 35 counts, and the timeout raises DONE at r7} -body {
    set trace [readout_test::run [readout_test::rtl 1] stalled]
    list [lindex [readout_test::final $trace] 0] [readout_test::expected stalled 1] [readout_test::done_edge $trace]
} -result {35 35 {0 7}}

test readout-stalled-gates {the gate netlist gives the same, line for line with the RTL} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] stalled]
    list [lindex [readout_test::final $trace] 0] [readout_test::done_edge $trace] \
        [readout_test::same [readout_test::run [readout_test::rtl 1] stalled] $trace]
} -result {35 {0 7} same}

# EN falling inside a window
#
# Hand check: EN falls at 12.02 us, 3.02 us after the gate opened, and the CCO
# edges from 9.04 to 11.96 us are 37.
proc readout_test::aborted {trace} {
    set highs [lsearch -all -index 5 $trace 1]
    return [list [lindex [final $trace] 0] [llength $highs]]
}

test readout-abort-rtl {EN low inside the window keeps the partial word of 37 and DONE low} -body {
    list {*}[readout_test::aborted [readout_test::run [readout_test::rtl 1] abort]] [readout_test::expected abort 1]
} -result {37 0 37}

test readout-abort-gates {the gate netlist keeps the same partial word with DONE low} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] abort]
    list {*}[readout_test::aborted $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] abort] $trace]
} -result {37 0 same}

# Saturation
foreach {name edges word} {wrap 300 255 over 256 255 full 255 255 below 254 254} {
    test readout-$name-rtl "$edges CCO edges in the window read $word" -body {
        list [readout_test::expected $name 1] [lindex [readout_test::final [readout_test::run [readout_test::rtl 1] $name]] 0]
    } -result [list $edges $word]

    test readout-$name-gates "the gate netlist reads $word for $edges edges too" -body {
        set trace [readout_test::run [readout_test::gates $readout_test::netlist] $name]
        list [lindex [readout_test::final $trace] 0] [readout_test::same [readout_test::run [readout_test::rtl 1] $name] $trace]
    } -result [list $word same]
}

# CCO edges on and beside the gate's edges
#
# An 81 ns CCO gives 6000 / 81 = 74.07 edges a period, so the word must be 74
# or 75. An edge on r2 falls outside the window and one on r3 inside it.
foreach {name word} {open_on 74 open_before 74 open_after 75 close_on 75 close_before 75 close_after 74} {
    test readout-[string map {_ -} $name]-rtl "the RTL reads $word" -body {
        set word [lindex [readout_test::final [readout_test::run [readout_test::rtl 1] $name]] 0]
        list $word [readout_test::expected $name 1] [readout_test::bounded $name 1 $word]
    } -result [list $word $word within]

    test readout-[string map {_ -} $name]-gates "the gate netlist reads $word too" -body {
        set trace [readout_test::run [readout_test::gates $readout_test::netlist] $name]
        list [lindex [readout_test::final $trace] 0] [readout_test::same [readout_test::run [readout_test::rtl 1] $name] $trace]
    } -result [list $word same]
}

# Missing and garbled netlists
test readout-netlist-missing {a gate netlist that is not there fails} -body {
    readout_test::gates [file join $readout_test::scratch none.v]
} -returnCodes error -match glob -result {cannot read the gate netlist*none.v}

test readout-netlist-garbled {a gate netlist with a broken instance fails to compile} -body {
    set text [readout_test::read_file $readout_test::netlist]
    set broken [file join $readout_test::scratch garbled.v]
    set channel [open $broken w]
    puts -nonewline $channel [regsub {\.CLK\(} $text {.CLK(( }]
    close $channel
    readout_test::gates $broken
} -returnCodes error -match glob -result {iverilog failed on gates_*}

file delete -force $readout_test::scratch
::tcltest::cleanupTests
