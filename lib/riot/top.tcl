# Top bench simulator settings
namespace eval riot::top {
    # Method, largest step, reltol, trtol and further options of each setting
    #
    # The reference is the finest setting that the study compares against.
    # A setting is admitted only when its flip-flop edges agree with the
    # reference's at every corner the study runs.
    variable settings {
        reference {method gear step 1e-9 reltol 1e-4 trtol 1 extra {}}
        reference_fine {method gear step 0.2e-9 reltol 1e-4 trtol 1 extra {}}
        gear2 {method gear step 2e-9 reltol 1e-4 trtol 1 extra {}}
        trap1_klu {method trap step 1e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap2_klu {method trap step 2e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap5_klu {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap10_klu {method trap step 10e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap20_klu {method trap step 20e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap5_klu_trtol3 {method trap step 5e-9 reltol 1e-4 trtol 3 extra {klu}}
        trap10_klu_trtol3 {method trap step 10e-9 reltol 1e-4 trtol 3 extra {klu}}
        trap5_klu_trtol7 {method trap step 5e-9 reltol 1e-4 trtol 7 extra {klu}}
        gear5_klu {method gear step 5e-9 reltol 1e-4 trtol 1 extra {klu}}
        gear10_klu {method gear step 10e-9 reltol 1e-4 trtol 1 extra {klu}}
        gear10_klu_trtol7 {method gear step 10e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap10_klu_trtol7 {method trap step 10e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap20_klu_trtol7 {method trap step 20e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap5_klu_reltol3 {method trap step 5e-9 reltol 1e-3 trtol 1 extra {klu}}
        gear20_reltol3 {method gear step 20e-9 reltol 1e-3 trtol 1 extra {}}
        trap5_klu_chgtol {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-15}}
        trap5_klu_chgtol13 {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-13}}
        trap5_klu_chgtol12 {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-12}}
        trap5_klu_trtol2 {method trap step 5e-9 reltol 1e-4 trtol 2 extra {klu}}
        trap5_klu_bypass {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu bypass=1}}
        trap5_klu_reltol3e4_bypass {method trap step 5e-9 reltol 3e-4 trtol 1 extra {klu bypass=1}}
        trap5_klu_reltol3e4 {method trap step 5e-9 reltol 3e-4 trtol 1 extra {klu}}
        trap5_klu_abstol {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu abstol=1e-10 vntol=1e-5}}
    }
}

proc riot::top::setting {name} {
    variable settings
    if {![dict exists $settings $name]} {
        return -code error -errorcode {RIOT TOP} "unknown simulator setting \"$name\"; the settings are [join [dict keys $settings] {, }]"
    }
    return [dict get $settings $name]
}

# Write the option line and the transient line of a setting
proc riot::top::option_line {name} {
    set chosen [setting $name]
    set options "method=[dict get $chosen method] reltol=[dict get $chosen reltol] trtol=[dict get $chosen trtol]"
    foreach extra [dict get $chosen extra] {
        append options " $extra"
    }
    return ".option $options"
}

proc riot::top::tran_line {name stop} {
    set step [dict get [setting $name] step]
    return "tran $step $stop 0 $step"
}

# Top bench decks
namespace eval riot::top {
    # The run stops by itself once DONE has risen and the steady periods
    # have passed, so the stop time of the transient is only a bound for a
    # run whose DONE never comes.
    variable bench_settings {
        setting        reference
        enable_delay   1e-6
        output_load    50e-15
        clear_time     2e-6
        done_share     0.6
        steady_margin  0.1
        cco_margin     2
        bound_margin   1.2
        iin_capacitance 5e-12
    }

    # Pulse sources of the readout count bench, with the edge rates and the
    # CCO frequency of the pair's run at tt that bench/readout_edges.tcl
    # records
    variable readout_source {
        enable_rise    50e-9
        clear_after    100e-9
        clock_first    350e-9
        clock_period   1.2e-6
        clock_high     0.4
        clock_rise     3.28e-9
        clock_fall     9.62e-9
        cco_frequency  3.962e6
        cco_first      131e-9
        cco_high       0.491
        cco_rise       0.963e-9
        cco_fall       0.571e-9
    }
}

proc riot::top::bench_setting {name} {
    variable bench_settings
    return [dict get $bench_settings $name]
}

# Name the vectors that the top bench writes
proc riot::top::bench_vectors {width} {
    set names {v(vdd) v(en) v(clk_out) v(cco_out) v(done)}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend names v(word$bit)
    }
    lappend names v(xro.timeout)
    return $names
}

# Write the control section that runs a readout from EN to the steady periods
#
# The run first halts once EN has cleared the readout, then at DONE, and is
# then resumed until both DONE and M more clock periods have passed, and two
# CCO periods after that, so that the steady count after the window is timed
# in the same run. The stop time of the transient is only a bound for a run
# whose DONE never comes.
proc riot::top::control {width periods delay clear bound} {
    set setting [bench_setting setting]
    set step [dict get [setting $setting] step]
    set vectors [join [bench_vectors $width]]
    set lines [list "* The [string map {_ " "} $setting] simulator setting of the top bench study" [option_line $setting]]
    lappend lines .control "save $vectors"

    # Halt once EN has cleared the readout
    lappend lines "stop when time > [riot::views::number $clear]"
    lappend lines "tran [riot::views::number $step] [riot::views::number $bound] 0 [riot::views::number $step]"
    lappend lines {*}[riot::views::supply_levels]
    lappend lines "let level_done = [bench_setting done_share]*mean(v(vdd))"

    # Halt at DONE
    lappend lines "delete all" {stop when v(done) > $&level_done} resume

    # Run past DONE and M more clock periods, then two CCO periods
    lappend lines "meas tran done_at when v(done)=\$&level_done rise=1 td=[riot::views::number $clear]"
    lappend lines "meas tran clock_open when v(clk_out)=\$&level_half rise=2 td=[riot::views::number $delay]"
    lappend lines "meas tran clock_close when v(clk_out)=\$&level_half rise=[expr {2 + $periods}] td=[riot::views::number $delay]"
    lappend lines {meas tran cco_rise when v(cco_out)=$&level_half rise=last}
    lappend lines {meas tran cco_fall when v(cco_out)=$&level_half fall=last}
    lappend lines "let clock_period = (clock_close - clock_open) / $periods"
    lappend lines "let steady_close = clock_close + [expr {$periods + [bench_setting steady_margin]}] * clock_period"
    lappend lines "let steady_from = (done_at gt steady_close) * done_at + (done_at le steady_close) * steady_close"
    lappend lines "let steady_end = steady_from + [expr {2 * [bench_setting cco_margin]}] * abs(cco_rise - cco_fall)"
    lappend lines "delete all" {stop when time > $&steady_end} resume

    # Write the waveforms for the post script
    lappend lines {set wr_singlescale} {set wr_vecnames} "wrdata edges.txt $vectors"
    lappend lines {.endc} {.end}
    return $lines
}

# Name the readout's word ports
proc riot::top::words {width} {
    set words {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend words word$bit
    }
    return [join $words]
}

# Write the top bench: the pair and the transistor-level readout from EN rising
#
# The bound is the timeout's last clock edge at the slowest clock over the
# supply range.
proc riot::top::bench {name ring_sizes spec specName readout current capacitance} {
    set width [dict get $readout width]
    set periods [dict get $readout periods]
    set timeout [dict get $readout timeout]
    set delay [bench_setting enable_delay]
    set load [riot::views::number [bench_setting output_load]]
    set clock [expr {1.0 / [riot::ring::slowest $ring_sizes $spec [riot::ring::supplies $spec]]}]
    set bound [expr {$delay + [bench_setting bound_margin] * (2 + 2 * $periods + $timeout) * $clock}]

    set title "$name: osc_pair counted by the readout at [riot::views::number $current] A"
    if {$capacitance > 0} {
        append title " with [riot::views::number $capacitance] F on IIN"
    }
    set lines [list "* $title" [riot::views::stamp * $specName]]
    lappend lines {VDD vdd 0 {vdd}}
    lappend lines "VEN en 0 pwl(0 0 [riot::views::number $delay] 0 [riot::views::number [expr {$delay + 10e-9}]] {vdd})"
    lappend lines "* Sink the input current as the sensing device does, also below 0 V"
    lappend lines "ISINK iin 0 [riot::views::number $current]"
    if {$capacitance > 0} {
        lappend lines "CIIN iin 0 [riot::views::number $capacitance]"
    }
    lappend lines {XDUT vdd 0 en iin cco_out clk_out osc_pair}
    lappend lines "XRO vdd 0 en clk_out cco_out done [words $width] readout"
    lappend lines "CCCO cco_out 0 $load" "CCLK clk_out 0 $load"
    lappend lines {*}[control $width $periods $delay [bench_setting clear_time] $bound]
    return [join $lines \n]\n
}

# Write the readout count bench: the transistor-level readout counting pulse sources
#
# The sources stand for the pair at tt and 27 C at 5 uA, with the clock
# period cut to 1.2 us so that the whole sequence takes about 5 us. The
# CCO's first rise keeps every CCO rise at least 30 ns from every clock rise.
proc riot::top::readout_bench {spec specName readout} {
    variable readout_source
    set width [dict get $readout width]
    set periods [dict get $readout periods]
    set timeout [dict get $readout timeout]
    dict with readout_source {}
    set bound [expr {$clock_first + (2 + 2 * $periods + $timeout) * $clock_period}]
    set cco_period [expr {1.0 / $cco_frequency}]
    set number riot::views::number

    set lines [list "* readout_count: the readout counting a [$number [expr {$cco_frequency / 1e6}]] MHz CCO over [$number [expr {$clock_period * 1e6}]] us clock periods" \
        [riot::views::stamp * $specName]]
    lappend lines {VDD vdd 0 {vdd}}
    lappend lines "VEN en 0 pwl(0 0 [$number $enable_rise] 0 [$number [expr {$enable_rise + 10e-9}]] {vdd})"
    lappend lines "VCLK clk_out 0 pulse(0 {vdd} [$number $clock_first] [$number $clock_rise] [$number $clock_fall] [$number [expr {$clock_high * $clock_period}]] [$number $clock_period])"
    lappend lines "VCCO cco_out 0 pulse(0 {vdd} [$number $cco_first] [$number $cco_rise] [$number $cco_fall] [$number [expr {$cco_high * $cco_period}]] [$number $cco_period])"
    lappend lines "XRO vdd 0 en clk_out cco_out done [words $width] readout"
    lappend lines "* Sign-off runs only decks that hold the cell, so the pair sits beside the readout with EN low"
    lappend lines {XDUT vdd 0 0 pair_iin pair_cco pair_clk osc_pair}
    lappend lines {*}[control $width $periods $enable_rise [expr {$enable_rise + $clear_after}] $bound]
    return [join $lines \n]\n
}
