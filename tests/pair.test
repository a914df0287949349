# Pair and supply bench figures
package require tcltest
namespace import ::tcltest::test

namespace eval pair_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases pair]
}
source [file join $pair_test::root bench ngspice.tcl]
source [file join $pair_test::root lib riot sizer.tcl]
::tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
riot::devices::load $pair_test::root
puts "pair.test: supply and pair figures from bench output, and the active current against its branches"

proc pair_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}]% of $expected"
}

proc pair_test::case_text {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Write a pair bench output: clock over 2 periods, CCO over 4
proc pair_test::pair_output {clock_first clock_last cco_first cco_last} {
    set clock_period [expr {($clock_last - $clock_first) / 2.0}]
    set cco_period [expr {($cco_last - $cco_first) / 4.0}]
    set lines {}
    lappend lines "clock_first = $clock_first" "clock_edges 2 $clock_first $clock_last"
    lappend lines "clock_swing [expr {$clock_last - 0.6 * $clock_period}] [expr {$clock_last - 0.1 * $clock_period}]"
    lappend lines "cco_edges 4 $cco_first $cco_last"
    lappend lines "cco_swing [expr {$cco_last - 0.6 * $cco_period}] [expr {$cco_last - 0.1 * $cco_period}]"
    return [join $lines \n]\n
}

# Write a supply bench output: one clock period and the charge drawn in it
proc pair_test::supply_output {first last charge toggle off} {
    set period [expr {$last - $first}]
    set lines [list "supply_off $off -0.004" "supply_off_high 5e-06 -0.02" "clock_edges 1 $first $last"]
    lappend lines "clock_swing [expr {$last - 0.6 * $period}] [expr {$last - 0.1 * $period}]"
    lappend lines "supply_integral = $charge from= $first to= $last" "supply_charge $charge $toggle"
    return [join $lines \n]\n
}

# Run a post script on a run folder holding one log
proc pair_test::run_post {script text} {
    variable root
    set folder [tcltest::makeDirectory post-[file rootname $script]-[clock clicks]]
    if {$text ne ""} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $root bench $script] 2>@1} output]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    return [list $status $output]
}

# CCO over clock
test pair-ratio-hand {a 12.5 us clock and a 5 us CCO period give 2.5} -body {
    pair_test::near [riot::measure::cco_over_clock [pair_test::pair_output 20e-6 45e-6 10e-6 30e-6]] 2.5 1e-12
} -result ok

test pair-ratio-sense {swapping the two outputs' periods gives the inverse, so the sense is CCO over clock} -body {
    pair_test::near [riot::measure::cco_over_clock [pair_test::pair_output 20e-6 30e-6 10e-6 60e-6]] 0.4 1e-12
} -result ok

test pair-ratio-below {a CCO just slower than the clock reads under 1} -body {
    expr {[riot::measure::cco_over_clock [pair_test::pair_output 20e-6 45e-6 10e-6 [expr {10e-6 + 4 * 12.5e-6 * 1.001}]]] < 1}
} -result 1

test pair-ratio-above {a CCO just faster than the clock reads over 1} -body {
    expr {[riot::measure::cco_over_clock [pair_test::pair_output 20e-6 45e-6 10e-6 [expr {10e-6 + 4 * 12.5e-6 * 0.999}]]] > 1}
} -result 1

test pair-ratio-stalled-cco {a CCO that stops before its last edge gives no ratio} -body {
    riot::measure::cco_over_clock "clock_edges 2 20e-6 45e-6\nclock_swing 38e-6 43e-6\n"
} -returnCodes error -result {cco: no 'cco_edges' line; the run did not reach its measured edges}

test pair-ratio-wobbling-cco {a CCO output that only wobbles about mid-supply gives no ratio} -body {
    riot::measure::cco_over_clock "clock_edges 2 20e-6 45e-6\nclock_swing 38e-6 43e-6\ncco_edges 4 10e-6 30e-6\ncco_swing 31e-6 29e-6\n"
} -returnCodes error -match glob -result {cco: the last period's 90% crossing*}

test pair-ratio-garbled {a garbled clock line gives no ratio} -body {
    riot::measure::cco_over_clock [string map {45e-6 4x5e-6} [pair_test::pair_output 20e-6 45e-6 10e-6 30e-6]]
} -returnCodes error -match glob -result {clock: * not a number}

test pair-post {the pair post prints the ratio of a real run at tt and 27 C} -body {
    pair_test::run_post pair_post.tcl [pair_test::case_text pair_tt.txt]
} -result {0 {cco_over_clock = 1.9016}}

test pair-post-missing {the pair post fails without a log} -body {
    lindex [pair_test::run_post pair_post.tcl ""] 0
} -result 1

# Supply current
test supply-active-hand {76.7 pC over 10.89 us is 7.043 uA} -body {
    pair_test::near [riot::measure::active_current [pair_test::supply_output 22.96e-6 33.85e-6 -7.67e-11 23.9e-6 2.7e-8]] [expr {7.67e-11 / 10.89e-6}] 1e-12
} -result ok

test supply-active-just-over {a charge just over 20 uA for the period reads over 20 uA} -body {
    expr {[riot::measure::active_current [pair_test::supply_output 20e-6 30e-6 -2.0002e-10 21e-6 1e-9]] > 20e-6}
} -result 1

test supply-active-just-under {a charge just under 20 uA for the period reads under 20 uA} -body {
    expr {[riot::measure::active_current [pair_test::supply_output 20e-6 30e-6 -1.9998e-10 21e-6 1e-9]] < 20e-6}
} -result 1

test supply-active-returned {a block that returns charge to VDD fails} -body {
    riot::measure::active_current [pair_test::supply_output 20e-6 30e-6 7e-11 21e-6 1e-9]
} -returnCodes error -match glob -result {supply: the block returns * A to VDD while enabled}

test supply-active-stalled-cco {a CCO that does not rise inside the window fails} -body {
    riot::measure::active_current [pair_test::supply_output 20e-6 30e-6 -7e-11 30.5e-6 1e-9]
} -returnCodes error -result {supply: the CCO output did not rise between 20e-6 and 30e-6 s}

test supply-active-missing {a run without the charge line fails} -body {
    riot::measure::active_current "clock_edges 1 20e-6 30e-6\nclock_swing 24e-6 29e-6\n"
} -returnCodes error -result {supply: no 'supply_charge' line; the run did not reach its measured edges}

test supply-off-just-over {100.01 nA with EN low reads over 100 nA, 99.99 nA under} -body {
    list [expr {[lindex [riot::measure::power_down_current "supply_off 1.0001e-7 -0.004\n"] 0] > 100e-9}] \
        [expr {[lindex [riot::measure::power_down_current "supply_off 0.9999e-7 -0.004\n"] 0] < 100e-9}]
} -result {1 1}

test supply-off-iin {the IIN voltage with EN low comes back as printed, sign kept} -body {
    riot::measure::power_down_current "supply_off 2.7e-08 -0.0073\n"
} -result {2.7e-08 -0.0073}

test supply-clamp-high {the second power-down point gives its sink and the IIN voltage, sign kept} -body {
    riot::measure::clamp_voltage "supply_off 2.7e-08 -0.0073\nsupply_off_high 5e-06 -0.0251\n"
} -result {5e-06 -0.0251}

test supply-clamp-missing {a run without the second power-down point fails} -body {
    riot::measure::clamp_voltage "supply_off 2.7e-08 -0.0073\n"
} -returnCodes error -result {supply: no 'supply_off_high' line; the run did not reach its measured edges}

test supply-clamp-no-sink {a second power-down point without a sink current fails} -body {
    riot::measure::clamp_voltage "supply_off_high 0 -0.0251\n"
} -returnCodes error -result {supply: the second power-down point sinks 0 A}

test supply-off-returned {a negative current with EN low fails} -body {
    riot::measure::power_down_current "supply_off -2e-9 -0.004\n"
} -returnCodes error -match glob -result {supply: the block returns * A to VDD with EN low}

test supply-off-garbled {a power-down line without the IIN voltage fails} -body {
    riot::measure::power_down_current "supply_off 2.7e-08\n"
} -returnCodes error -result {supply: cannot read 'supply_off 2.7e-08'}

test supply-post {the supply post prints every figure of a real run at tt and 27 C} -body {
    pair_test::run_post supply_post.tcl [pair_test::case_text supply_tt.txt]
} -result {0 {active_ua = 7.0348
power_down_na = 27.3653
power_down_iin_v = -0.00342
power_down_iin_v = -0.01692}}

test supply-post-missing {the supply post fails without a log} -body {
    lassign [pair_test::run_post supply_post.tcl ""] status output
    list $status [string match {supply_post: cannot read *run.log*} $output]
} -result {1 1}

# Compare the active current with a hand sum of its branches
#
# The deck is the supply bench with the CCO and ring on supplies of their own.
# The input branch, the replica and target halves, the two followers and the
# mirror copy carry 4 times the input current. The ring charges each of its 5
# loads once a period, N C VDD f_clk, with C its MIM and the sizer's 10 fF of
# devices; the stages' own junctions add about 10% more. The rest is the CCO's logic and the
# crowbar current of its threshold stages, which the band below allows for.
test supply-active-branches {the active current at tt and 27 C sits on the hand sum of its branches} -constraints ngspice -body {
    set folder [tcltest::makeDirectory active_branches]
    set channel [open [file join $pair_test::root views osc_pair.spice]]
    set top [read $channel]
    close $channel
    set top [string map {
        {.subckt osc_pair VDD VSS EN IIN CCO_OUT CLK_OUT} {.subckt osc_pair VDD VSS EN IIN CCO_OUT CLK_OUT VDDC VDDR}
        {XCCO VDD } {XCCO VDDC } {XRING VDD } {XRING VDDR }} $top]
    set channel [open [file join $folder top.spice] w]
    puts -nonewline $channel $top
    close $channel
    set channel [open [file join $pair_test::root views supply.sp]]
    set body [lrange [split [string trimright [read $channel] \n] \n] 2 end-1]
    close $channel
    set lines [list ".param vdd=1.2" ".include [file join $pair_test::root views cco.spice]" \
        ".include [file join $pair_test::root views ring_clock.spice]" ".include top.spice" {VDDC vddc 0 {vdd}} {VDDR vddr 0 {vdd}}]
    foreach line $body {
        switch -glob -- $line {
            XDUT* {lappend lines {XDUT vdd 0 en iin cco_out clk_out vddc vddr osc_pair}}
            {echo "supply_charge*} {
                lappend lines {meas tran cco_integral integ i(vddc) from=$&clock_first to=$&clock_last}
                lappend lines {meas tran ring_integral integ i(vddr) from=$&clock_first to=$&clock_last}
                lappend lines {let total_integral = supply_integral + cco_integral + ring_integral}
                lappend lines {echo "supply_charge $&total_integral $&cco_inside"}
                lappend lines {echo "block_charge $&cco_integral $&ring_integral"}
            }
            default {lappend lines $line}
        }
    }
    bench::write_deck $folder "active current by block" tt 27 $lines
    set log [exec sh -c "cd [list $folder] && SPICE_USERINIT_DIR=[list $folder] ngspice -b deck.sp 2>&1"]
    bench::check_log $log "active current by block"
    set active [riot::measure::active_current $log]
    lassign [riot::measure::tagged_line $log clock_edges 3 supply] - first last
    lassign [riot::measure::tagged_line $log block_charge 2 supply] cco_charge ring_charge
    set period [expr {$last - $first}]
    set cco [expr {-$cco_charge / $period}]
    set ring [expr {-$ring_charge / $period}]
    set load [expr {[riot::devices::figure mim_w22_l22 tt 27 cap] * 18 * 18 / 484.0 + [riot::ring::setting device_load]}]
    set hand_ring [expr {5 * $load * 1.2 / $period}]
    set hand_analog [expr {4 * 1e-6}]
    puts [format "    active %.3f uA: CCO %.3f uA (analog branches %.2f uA by hand), ring %.3f uA (%.3f by hand), buffers %.3f uA" \
        [expr {1e6 * $active}] [expr {1e6 * $cco}] [expr {1e6 * $hand_analog}] [expr {1e6 * $ring}] [expr {1e6 * $hand_ring}] \
        [expr {1e6 * ($active - $cco - $ring)}]]
    list [pair_test::near $ring $hand_ring 0.15] \
        [expr {$cco > $hand_analog && $cco < $hand_analog + 3e-6}] \
        [expr {$active > $hand_analog + $hand_ring && $active < $hand_analog + $hand_ring + 3.5e-6}]
} -result {ok 1 1}

::tcltest::cleanupTests
