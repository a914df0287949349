# Readout edge bench

namespace eval readout_edges {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corner tt
    variable temperature 27
    variable vdd 1.2
    variable stop 4e-6

    # Edge rates of the pair, as 10-90% times
    #
    # These come from a one-off gear run of build/extracted/osc_pair.spice at
    # tt, 27 C, 1.2 V with ISINK iin 0 5e-6, EN rising at 1 us and 50 fF on
    # each output, 0.1 ns largest step, reltol 1e-4, trtol 1, 21 us
    # (194 s on one thread). Over the 78 CCO edges after 1.5 us the rise
    # spread from 0.960 to 0.964 ns and the fall from 0.570 to 0.571 ns. The
    # clock gave one rise and two falls (9.59 and 9.66 ns). The same deck at a
    # 1 ns step read 0.962, 0.571, 3.36 and 9.80 ns.
    variable cco_rise 0.963e-9
    variable cco_fall 0.571e-9
    variable clock_rise 3.28e-9
    variable clock_fall 9.62e-9

    # Oscillators of the stimulus
    #
    # The CCO runs at the rate of that run between 10 and 21 us, high for
    # 123.9 ns a period. The clock is scaled down to 1.2 us so that the whole
    # sequence fits in 4 us, high for 0.4 of it as the pair's (4.885 us of
    # about 12.1 us). It idles high, as CLK_OUT does with EN low.
    variable cco_frequency 3.962e6
    variable cco_high 0.491
    variable clock_period 1.2e-6
    variable clock_high 0.4

    # Times of the 50% points
    #
    # The first CCO rise was chosen so that every CCO rise lies at least
    # 33 ns from every clock rise, far from the gate's edges.
    variable enable_rise 50e-9
    variable clock_drop 200e-9
    variable clock_first 350e-9
    variable cco_first 131e-9

    # Start of the record, once EN has cleared the power-up state
    variable record_from 100e-9

    variable flops {start seen periods_0 periods_1 periods_2 gate finished timeout sync1 sync2 closed ready}
    variable ports {done word0 word1 word2 word3 word4 word5 word6 word7}
}
source [file join $readout_edges::here ngspice.tcl]
source [file join $readout_edges::root lib riot top.tcl]
source [file join $readout_edges::root lib riot edges.tcl]

# List the 50% edges of each source up to the stop time, with its level at time zero
proc readout_edges::stimulus {} {
    variable vdd
    variable stop
    variable enable_rise
    variable clock_drop
    variable clock_first
    variable clock_period
    variable clock_high
    variable cco_first
    variable cco_frequency
    variable cco_high

    set clock [list [list fall $clock_drop]]
    for {set rise $clock_first} {$rise < $stop} {set rise [expr {$rise + $clock_period}]} {
        lappend clock [list rise $rise]
        set fall [expr {$rise + $clock_high * $clock_period}]
        if {$fall < $stop} {
            lappend clock [list fall $fall]
        }
    }

    set cco {}
    set period [expr {1.0 / $cco_frequency}]
    for {set rise $cco_first} {$rise < $stop} {set rise [expr {$rise + $period}]} {
        lappend cco [list rise $rise]
        set fall [expr {$rise + $cco_high * $period}]
        if {$fall < $stop} {
            lappend cco [list fall $fall]
        }
    }

    return [dict create \
        en [dict create start 0 edges [list [list rise $enable_rise]]] \
        clk_out [dict create start $vdd edges $clock] \
        cco_out [dict create start 0 edges $cco]]
}

# Give the times of one sense of a source's edges
proc readout_edges::times {source sense} {
    set result {}
    foreach edge [dict get [stimulus] $source edges] {
        if {[lindex $edge 0] eq $sense} {
            lappend result [lindex $edge 1]
        }
    }
    return $result
}

# Write a PWL source whose edges ramp linearly from 0 to 100% around each 50% point
proc readout_edges::pwl {name node source rise fall} {
    variable vdd
    set level [dict get [stimulus] $source start]
    set points [list 0 $level]
    foreach edge [dict get [stimulus] $source edges] {
        lassign $edge sense time
        set ramp [expr {($sense eq "rise" ? $rise : $fall) / 0.8}]
        set target [expr {$sense eq "rise" ? $vdd : 0}]
        lappend points [format %.6e [expr {$time - $ramp / 2}]] $level [format %.6e [expr {$time + $ramp / 2}]] $target
        set level $target
    }
    return "$name $node 0 pwl($points)"
}

# Name the saved vectors in the order the data file holds them
proc readout_edges::vectors {} {
    variable flops
    variable ports
    set names {v(en) v(clk_out) v(cco_out)}
    foreach port $ports {
        lappend names v($port)
    }
    foreach flop $flops {
        lappend names v(xro.$flop)
    }
    return $names
}

# Write the deck of one run at a simulator setting
proc readout_edges::deck {setting folder} {
    variable root
    variable corner
    variable temperature
    variable vdd
    variable stop
    variable cco_rise
    variable cco_fall
    variable clock_rise
    variable clock_fall
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        error "cannot read $cells"
    }
    set words [join [lmap bit {0 1 2 3 4 5 6 7} {string cat word $bit}]]

    # Drive EN at the CCO output's rates, as from a flip-flop of the user's logic
    set lines [list \
        ".include $cells" \
        ".include [file join $root views readout.spice]" \
        "VDD vdd 0 $vdd" \
        [pwl VEN en en $cco_rise $cco_fall] \
        [pwl VCLK clk_out clk_out $clock_rise $clock_fall] \
        [pwl VCCO cco_out cco_out $cco_rise $cco_fall] \
        "XRO vdd 0 en clk_out cco_out done $words readout"]
    lappend lines [riot::top::option_line $setting] .control "save [join [vectors]]"
    lappend lines [riot::top::tran_line $setting $stop] \
        "set wr_singlescale" "set wr_vecnames" "wrdata edges.txt [join [vectors]]" .endc
    bench::write_deck $folder "readout alone on the pair's edge rates, setting $setting" $corner $temperature $lines
}

# Run the deck at a setting in a fresh folder, and give the record and the wall time
proc readout_edges::run {setting folder} {
    variable vdd
    variable record_from
    global env
    file delete -force $folder
    deck $setting $folder

    # Run ngspice on one thread, from the run folder for its settings file
    set home [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set begun [clock milliseconds]
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    cd $home
    unset env(SPICE_USERINIT_DIR)
    array set env $saved
    if {$status} {
        error "ngspice failed at $setting after $seconds s: [string range $message 0 200]"
    }
    bench::check_log [bench::read_file [file join $folder ngspice.log]] "readout at $setting"

    set data [riot::edges::read_data [file join $folder edges.txt]]
    return [list [riot::edges::record $data $vdd $record_from] $seconds]
}

# Count the CCO rises while the gate is open, from r2 to r(2 + M)
#
# Returns the count, the CCO rises that were counted, and the CCO rises
# after the window.
proc readout_edges::window {periods} {
    set clock [times clk_out rise]
    if {[llength $clock] < 2 + $periods} {
        error "the stimulus holds [llength $clock] clock rises, too few for a window of $periods periods"
    }
    set opens [lindex $clock 1]
    set closes [lindex $clock [expr {1 + $periods}]]
    set counted {}
    set after {}
    foreach rise [times cco_out rise] {
        if {$rise > $opens && $rise < $closes} {
            lappend counted $rise
        } elseif {$rise >= $closes} {
            lappend after $rise
        }
    }
    return [list [llength $counted] $counted $after]
}

# Give the least distance of a CCO rise from a clock rise
proc readout_edges::margin {} {
    set least Inf
    foreach cco [times cco_out rise] {
        foreach clock [times clk_out rise] {
            set least [expr {min($least, abs($cco - $clock))}]
        }
    }
    return $least
}
