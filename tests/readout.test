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
    variable cell_delay 1000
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
        set view [compile $name $sources {-DGATES -DFUNCTIONAL -DUNIT_DELAY=#1}]

        # Refuse a combinational loop before any run, since vvp would spin on it without advancing time
        if {[catch {riot::gates::check $netlist} message]} {
            error "gate netlist [file tail $netlist] refused: $message"
        }
        set compiled(gates,$netlist) $view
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
#
# A done line is printed at DONE's rise and a changed line with it, whose
# time is that of the word's last change before DONE.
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
        if {![regexp {^(clear|rise|fall|end|done|changed) ([0-9]+) ([0-9]+) ([01x]) ([0-9]+|x) ([01x])$} $line -> kind index time en word done]} {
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
#
# The lines printed at the clock edges and the clear must match exactly. The
# done and changed lines carry the time of a CCO, clock or EN edge, which
# the cells pass 1 ns later through one flip-flop and 2 ns later through two
# (the clear by start), so their time may lag the RTL's by exactly that.
proc readout_test::same {rtl gates} {
    variable cell_delay
    if {[llength $rtl] != [llength $gates]} {
        return "[llength $gates] lines against the RTL's [llength $rtl]"
    }
    foreach a $rtl b $gates {
        if {[lindex $a 0] in {done changed}} {
            set lag [expr {[lindex $b 2] - [lindex $a 2]}]
            if {[lreplace $a 2 2] eq [lreplace $b 2 2] && $lag in [list $cell_delay [expr {2 * $cell_delay}]]} {
                continue
            }
        }
        if {$a ne $b} {
            return "gates \"$b\" against RTL \"$a\""
        }
    }
    return same
}

proc readout_test::final {trace} {
    return [lrange [lindex $trace end] 4 5]
}

# Give the first rising clock edge after a time
proc readout_test::rising_after {times moment} {
    dict with times {}
    set edges [expr {$moment < $clock_first ? 0 : ($moment - $clock_first) / $clock_period + 1}]
    return [expr {$clock_first + $edges * $clock_period}]
}

# Name a moment by the edge it falls on
#
# Rising clock edges are r1, r2 and so on from the first EN rise. CCO edges
# are c1, c2 and so on after r(2 + M), the edge on or last before r(2 + M)
# being c0 and earlier ones c-1, c-2 and so on.
proc readout_test::edge_name {times periods moment} {
    set period [dict get $times clock_period]
    set first [rising_after $times [dict get $times en_rise]]
    set close [expr {$first + (1 + $periods) * $period}]
    set edges [cco_edges $times]
    if {$moment in $edges} {
        set number 0
        foreach edge $edges {
            if {$edge > $close && $edge <= $moment} {
                incr number
            } elseif {$edge > $moment && $edge <= $close} {
                incr number -1
            }
        }
        return c$number
    }
    if {$moment >= $first && ($moment - $first) % $period == 0} {
        return r[expr {($moment - $first) / $period + 1}]
    }
    return [format "%.3f ns, on no edge" [expr {$moment / 1000.0}]]
}

# Name the edges on which DONE first rose and the word last changed before it, less a delay in ps
proc readout_test::done_timing {trace name periods delay} {
    set times [stimulus $name]
    set rise [lsearch -index 0 -inline $trace done]
    if {$rise eq ""} {
        return "no DONE"
    }
    set change [lsearch -index 0 -inline $trace changed]
    return [list [edge_name $times $periods [expr {[lindex $rise 2] - $delay}]] \
        [edge_name $times $periods [expr {[lindex $change 2] - $delay}]]]
}

# Give DONE's first rise in ns, with EN and the word at that moment
proc readout_test::done_line {trace} {
    set rise [lsearch -index 0 -inline $trace done]
    if {$rise eq ""} {
        return "no DONE"
    }
    return [list [format %.3f [expr {[lindex $rise 2] / 1000.0}]] [lindex $rise 3] [lindex $rise 4]]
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
set readout_test::netlist_m3 [file join $readout_test::scratch m3 build readout readout_gates.v]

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
# edges, and in three periods 225. The CCO edges at 40 ns + k 80 ns fall on both
# gate edges, so the count rests on the rule that an edge on r2 (9 us) is outside
# the window and one on r(2 + M) (15 us, or 27 us at M = 3) inside it.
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
    set trace [readout_test::run [readout_test::gates $readout_test::netlist_m3] periods]
    list {*}[readout_test::final $trace] [readout_test::same [readout_test::run [readout_test::rtl 3] periods] $trace]
} -result {225 1 same}

# DONE one CCO edge after the last count
#
# Hand check: c0 lies on r3 at 15 us. The synchronised gate falls on c2 at
# 15.16 us, which takes the last count, and ready raises DONE on c3 at
# 15.24 us. At M = 3 the same edges follow r5 at 27 us, so DONE rises at
# 27.24 us. The kit's functional models give each flip-flop the unit delay
# of 1 ns and the logic none, so the gate netlist's DONE and word come
# exactly 1 ns after the CCO edge that moves them.
test readout-done-rtl {DONE rises on c3 at 15.24 us, the CCO edge after c2, where the word last changed} -body {
    set trace [readout_test::run [readout_test::rtl 1] periods]
    list {*}[readout_test::done_timing $trace periods 1 0] {*}[readout_test::done_line $trace]
} -result {c3 c2 15240.000 1 75}

test readout-done-gates {the gate netlist raises DONE 1 ns after c3} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] periods]
    list {*}[readout_test::done_timing $trace periods 1 $readout_test::cell_delay] {*}[readout_test::done_line $trace]
} -result {c3 c2 15241.000 1 75}

test readout-done-m3-rtl {at M = 3 DONE rises on c3 after r5, at 27.24 us} -body {
    set trace [readout_test::run [readout_test::rtl 3] periods]
    list {*}[readout_test::done_timing $trace periods 3 0] {*}[readout_test::done_line $trace]
} -result {c3 c2 27240.000 1 225}

test readout-done-m3-gates {the M = 3 gate netlist raises DONE 1 ns after that c3} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist_m3] periods]
    list {*}[readout_test::done_timing $trace periods 3 $readout_test::cell_delay] {*}[readout_test::done_line $trace]
} -result {c3 c2 27241.000 1 225}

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
#
# Hand check: with no CCO edge after r2 at 9 us the gate never falls in the
# CCO domain, so only the timeout raises DONE, on r7 at 39 us.
test readout-blanked-rtl {CCO edges between r1 and r2, the last on r2, are not counted, and the timeout raises DONE on r7} -body {
    set trace [readout_test::run [readout_test::rtl 1] blanked]
    list {*}[readout_test::final $trace] [readout_test::expected blanked 1] [lindex [readout_test::done_timing $trace blanked 1 0] 0]
} -result {0 1 0 r7}

test readout-blanked-gates {the gate netlist counts none of them either} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] blanked]
    list {*}[readout_test::final $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] blanked] $trace] \
        [lindex [readout_test::done_timing $trace blanked 1 $readout_test::cell_delay] 0]
} -result {0 1 same r7}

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

# CCO slower than the clock
#
# Ready raises DONE on c3 when that edge comes before r(2 + M + CAP), and the
# timeout raises it on r(2 + M + CAP) otherwise. The last count lands on c2,
# so the word is final at DONE whenever two CCO periods are shorter than CAP
# clock periods. Hand check, each with one edge in the window:
#
#   slow_cco: 150 kHz against 160 kHz, c0 at 15.433 us, 67 ns before r3. The
#   count lands on c2 at 28.767 us and DONE rises on c3 at 35.434 us, before
#   r7 at 40.5 us.
#
#   slower_cco: a 9 us CCO against a 6 us clock, c0 at 14 us. The count lands
#   on c2 at 32 us, and c3 at 41 us comes after r7 at 39 us, so the timeout
#   raises DONE there with the word final.
#
#   slowest_cco: a 13 us CCO against a 6 us clock, under half its frequency,
#   c0 at 14.5 us. The timeout raises DONE on r7 at 39 us with the word still
#   0, and the count lands on c2 at 40.5 us, after DONE.
proc readout_test::word_at_done {trace} {
    set rise [lsearch -index 0 -inline $trace done]
    if {$rise eq ""} {
        return "no DONE"
    }
    return [lindex $rise 4]
}

foreach {name raised word} {slow_cco c3 1 slower_cco r7 1 slowest_cco r7 0} {
    test readout-done-[string map {_ -} $name]-rtl "DONE rises on $raised with the word $word, and the final word is 1" -body {
        set trace [readout_test::run [readout_test::rtl 1] $name]
        list [readout_test::word_at_done $trace] [lindex [readout_test::final $trace] 0] [readout_test::expected $name 1] \
            [lindex [readout_test::done_timing $trace $name 1 0] 0]
    } -result [list $word 1 1 $raised]

    test readout-done-[string map {_ -} $name]-gates "the gate netlist raises DONE on $raised too, line for line with the RTL" -body {
        set trace [readout_test::run [readout_test::gates $readout_test::netlist] $name]
        list [readout_test::word_at_done $trace] [lindex [readout_test::final $trace] 0] \
            [lindex [readout_test::done_timing $trace $name 1 $readout_test::cell_delay] 0] \
            [readout_test::same [readout_test::run [readout_test::rtl 1] $name] $trace]
    } -result [list $word 1 $raised same]
}

test readout-done-slow-last {with the slow and the slower CCO the word last changed on c2, before DONE} -body {
    lmap name {slow_cco slower_cco} {
        lindex [readout_test::done_timing [readout_test::run [readout_test::rtl 1] $name] $name 1 0] 1
    }
} -result {c2 c2}

# CCO stopping inside the window
#
# Hand check: the edges from 9.08 to 11.96 us are 37, and the last two of
# them are still in the synchronizer when the CCO stops, so the word is 35
# and the timeout raises DONE on r7 at 39 us. At M = 3 the CCO stops at
# 20 us, the edges from 9.08 to 19.96 us are 137, the word is 135, and the
# timeout raises DONE on r9 at 51 us.
test readout-stalled-rtl {a CCO that stops inside the window leaves 35 counts, and the timeout raises DONE on r7} -body {
    set trace [readout_test::run [readout_test::rtl 1] stalled]
    list [lindex [readout_test::final $trace] 0] [readout_test::expected stalled 1] \
        [lindex [readout_test::done_timing $trace stalled 1 0] 0]
} -result {35 35 r7}

test readout-stalled-gates {the gate netlist gives the same, line for line with the RTL} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] stalled]
    list [lindex [readout_test::final $trace] 0] [lindex [readout_test::done_timing $trace stalled 1 $readout_test::cell_delay] 0] \
        [readout_test::same [readout_test::run [readout_test::rtl 1] stalled] $trace]
} -result {35 r7 same}

test readout-stalled-m3-rtl {at M = 3 a CCO that stops leaves 135 counts, and the timeout raises DONE on r9} -body {
    set trace [readout_test::run [readout_test::rtl 3] stalled_m3]
    list [lindex [readout_test::final $trace] 0] [readout_test::expected stalled_m3 3] \
        [lindex [readout_test::done_timing $trace stalled_m3 3 0] 0]
} -result {135 135 r9}

test readout-stalled-m3-gates {the M = 3 gate netlist gives the same, line for line with the RTL} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist_m3] stalled_m3]
    list [lindex [readout_test::final $trace] 0] [lindex [readout_test::done_timing $trace stalled_m3 3 $readout_test::cell_delay] 0] \
        [readout_test::same [readout_test::run [readout_test::rtl 3] stalled_m3] $trace]
} -result {135 r9 same}

# EN falling inside a window
#
# The window never sets finished, so the gate's fall in the CCO domain must
# not raise DONE however long the CCO runs on. Hand check, each stimulus
# running the CCO to 70 us:
#
#   abort: EN falls at 12.02 us, 3.02 us after the gate opened. The CCO edges
#   from 9.08 to 11.96 us are 37, and 725 more come after EN falls.
#
#   abort_late: EN falls at 14.97 us, 30 ns before r3. The edges from 9.08 to
#   14.92 us are 74, and 688 more come after.
#
#   abort_m3: at M = 3 EN falls at 26.97 us, 30 ns before r5. The edges from
#   9.08 to 26.92 us are 224, and 538 more come after.
proc readout_test::aborted {trace} {
    set highs [lsearch -all -index 5 $trace 1]
    return [list [lindex [final $trace] 0] [llength $highs]]
}

proc readout_test::edges_after {name key} {
    set times [stimulus $name]
    set moment [dict get $times $key]
    return [llength [lmap edge [cco_edges $times] {expr {$edge > $moment ? $edge : [continue]}}]]
}

foreach {name periods word edges} {abort 1 37 725 abort_late 1 74 688 abort_m3 3 224 538} {
    test readout-[string map {_ -} $name]-rtl "EN low inside the window keeps the partial word of $word and DONE low through $edges more CCO edges" -body {
        list {*}[readout_test::aborted [readout_test::run [readout_test::rtl $periods] $name]] \
            [readout_test::expected $name $periods] [readout_test::edges_after $name en_fall]
    } -result [list $word 0 $word $edges]

    test readout-[string map {_ -} $name]-gates "the gate netlist keeps the same partial word of $word with DONE low" -body {
        set view [readout_test::gates [expr {$periods == 1 ? $readout_test::netlist : $readout_test::netlist_m3}]]
        set trace [readout_test::run $view $name]
        list {*}[readout_test::aborted $trace] [readout_test::same [readout_test::run [readout_test::rtl $periods] $name] $trace]
    } -result [list $word 0 same]
}

# EN falling after the gate closed but before DONE
#
# The window ran its M periods, so finished is set on r(2 + M) and EN falling
# does not clear it, and no clock edge is needed after that. The CCO domain
# goes on as if EN were high: the last count lands on c2 and DONE rises on c3
# with EN already low, and then holds until the next EN rise. Hand check:
#
#   after_close: EN falls at 15.04 us, 40 ns after r3, with the CCO running
#   on. DONE rises on c3 at 15.24 us with the whole word of 75.
#
#   after_close_m3: at M = 3 EN falls at 27.04 us, 40 ns after r5, and DONE
#   rises on c3 at 27.24 us with 225.
#
#   after_close_stop: the pair stops the CCO with EN, so its last edge is c0
#   on r3 at 15 us. The edges c-1 and c0 never pass the synchronizer, the
#   word reads 73, and with no c2 and no timeout while EN is low DONE stays
#   low. A read cut short this way is lost, and DONE says so.
foreach {name periods view done word} {after_close 1 netlist 15240.000 75 after_close_m3 3 netlist_m3 27240.000 225} {
    test readout-[string map {_ -} $name]-rtl "EN low after r(2 + M) still raises DONE on c3, with EN low and the whole word of $word" -body {
        set trace [readout_test::run [readout_test::rtl $periods] $name]
        list {*}[readout_test::done_timing $trace $name $periods 0] {*}[readout_test::done_line $trace] \
            [readout_test::expected $name $periods] [readout_test::held $trace]
    } -result [list c3 c2 $done 0 $word $word [list 1 [list [list $word 1]]]]

    test readout-[string map {_ -} $name]-gates "the gate netlist raises DONE 1 ns after c3 too, line for line with the RTL" -body {
        set trace [readout_test::run [readout_test::gates [set readout_test::$view]] $name]
        list {*}[readout_test::done_timing $trace $name $periods $readout_test::cell_delay] \
            [readout_test::same [readout_test::run [readout_test::rtl $periods] $name] $trace]
    } -result {c3 c2 same}
}

test readout-after-close-stop-rtl {EN low after r3 with the CCO stopping with it leaves 73 counts and DONE low} -body {
    list {*}[readout_test::aborted [readout_test::run [readout_test::rtl 1] after_close_stop]] [readout_test::expected after_close_stop 1]
} -result {73 0 73}

test readout-after-close-stop-gates {the gate netlist leaves the same 73 with DONE low, line for line with the RTL} -body {
    set trace [readout_test::run [readout_test::gates $readout_test::netlist] after_close_stop]
    list {*}[readout_test::aborted $trace] [readout_test::same [readout_test::run [readout_test::rtl 1] after_close_stop] $trace]
} -result {73 0 same}

# Saturation
#
# Hand check: the 255th edge of the window is counted two CCO edges after
# it, which with 300 edges is c-43 and with 256 edges c1, so the word stops
# there. DONE still rises on c3, one CCO edge after c2, where the last edge
# of the window would have been counted.
foreach {name edges word changed} {wrap 300 255 c-43 over 256 255 c1 full 255 255 c2 below 254 254 c2} {
    test readout-$name-rtl "$edges CCO edges in the window read $word, and DONE rises on c3" -body {
        set trace [readout_test::run [readout_test::rtl 1] $name]
        list [readout_test::expected $name 1] [lindex [readout_test::final $trace] 0] {*}[readout_test::done_timing $trace $name 1 0]
    } -result [list $edges $word c3 $changed]

    test readout-$name-gates "the gate netlist reads $word for $edges edges too" -body {
        set trace [readout_test::run [readout_test::gates $readout_test::netlist] $name]
        list [lindex [readout_test::final $trace] 0] [readout_test::same [readout_test::run [readout_test::rtl 1] $name] $trace] \
            {*}[readout_test::done_timing $trace $name 1 $readout_test::cell_delay]
    } -result [list $word same c3 $changed]
}

# CCO edges on and beside the gate's edges
#
# An 81 ns CCO gives 6000 / 81 = 74.07 edges a period, so the word must be 74
# or 75. An edge on r2 falls outside the window and one on r3 inside it, and
# DONE rises on c3 in every case.
foreach {name word} {open_on 74 open_before 74 open_after 75 close_on 75 close_before 75 close_after 74} {
    test readout-[string map {_ -} $name]-rtl "the RTL reads $word" -body {
        set trace [readout_test::run [readout_test::rtl 1] $name]
        set word [lindex [readout_test::final $trace] 0]
        list $word [readout_test::expected $name 1] [readout_test::bounded $name 1 $word] {*}[readout_test::done_timing $trace $name 1 0]
    } -result [list $word $word within c3 c2]

    test readout-[string map {_ -} $name]-gates "the gate netlist reads $word too" -body {
        set trace [readout_test::run [readout_test::gates $readout_test::netlist] $name]
        list [lindex [readout_test::final $trace] 0] [readout_test::same [readout_test::run [readout_test::rtl 1] $name] $trace] \
            {*}[readout_test::done_timing $trace $name 1 $readout_test::cell_delay]
    } -result [list $word same c3 c2]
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

# Combinational loops
test readout-loop-refused {a gate netlist with a loop through three cells is refused before it runs} -body {
    readout_test::gates [file join $readout_test::cases loop.v]
} -returnCodes error -result {gate netlist loop.v refused: netlist line 37: a combinational loop runs through _5_ (sky130_fd_sc_hd__nand2_1), _6_ (sky130_fd_sc_hd__clkinv_1) and _7_ (sky130_fd_sc_hd__clkinv_1)}

test readout-loop-none {the netlists synthesised at M = 1 and M = 3 pass the loop check} -body {
    lmap netlist [list $readout_test::netlist $readout_test::netlist_m3] {
        expr {[riot::gates::check $netlist] > 0 ? "passed" : "no arc"}
    }
} -result {passed passed}

file delete -force $readout_test::scratch
::tcltest::cleanupTests
