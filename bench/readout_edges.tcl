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

    # Limits of the stimulus check in ngspice: edge times against the
    # stimulus, and timepoints beyond stop / step at a fixed largest step
    variable edge_tolerance 3e-12
    variable point_slack 20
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

# Give the 10-90% rise and fall times of a source
proc readout_edges::rates {source} {
    variable cco_rise
    variable cco_fall
    variable clock_rise
    variable clock_fall
    switch -- $source {
        en - cco_out {return [list $cco_rise $cco_fall]}
        clk_out {return [list $clock_rise $clock_fall]}
    }
    error "unknown source \"$source\""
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

# Write a behavioural source whose edges follow tanh around each 50% point
#
# Use this form for the test deck, because ngspice sets a breakpoint at every
# PWL corner and so places timepoints at the start and end of each edge,
# which the pair's own outputs never get. A tanh edge goes from 10% to 90%
# in ln 9 time constants.
proc readout_edges::smooth {name node source rise fall} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set level [dict get [stimulus] $source start]
    set terms {}
    foreach edge [dict get [stimulus] $source edges] {
        lassign $edge sense time
        set sign [expr {$sense eq "rise" ? 1 : -1}]
        set rate [expr {log(9.0) / ($sense eq "rise" ? $rise : $fall)}]
        set level [expr {$level + $sign * $half}]
        lappend terms [format "%s%g*tanh((time-%.10e)*%.6e)" [expr {$sign > 0 ? "+" : "-"}] $half $time $rate]
    }
    set lines [list "$name $node 0 v=[format %g $level]"]
    foreach term $terms {
        lappend lines "+ $term"
    }
    return [join $lines \n]
}

# Write one source of the stimulus in the form asked
proc readout_edges::drive {form name node source rise fall} {
    switch -- $form {
        smooth {return [smooth B$name $node $source $rise $fall]}
        pwl {return [pwl V$name $node $source $rise $fall]}
    }
    error "unknown source form \"$form\"; the forms are smooth and pwl"
}

# Write the three sources of the stimulus
proc readout_edges::sources {form} {
    # Drive EN at the CCO output's rates, as from a flip-flop of the user's logic
    set lines {}
    foreach name {EN CLK CCO} source {en clk_out cco_out} {
        lappend lines [drive $form $name $source $source {*}[rates $source]]
    }
    return $lines
}

# Write the deck of one run at a simulator setting
proc readout_edges::deck {setting folder {form smooth}} {
    variable root
    variable corner
    variable temperature
    variable vdd
    variable stop
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        error "cannot read $cells"
    }
    set words [join [lmap bit {0 1 2 3 4 5 6 7} {string cat word $bit}]]

    set lines [list \
        ".include $cells" \
        ".include [file join $root views readout.spice]" \
        "VDD vdd 0 $vdd" \
        {*}[sources $form] \
        "XRO vdd 0 en clk_out cco_out done $words readout"]
    lappend lines [riot::top::option_line $setting] .control "save [join [riot::edges::vectors]]"
    lappend lines [riot::top::tran_line $setting $stop] \
        "set wr_singlescale" "set wr_vecnames" "wrdata edges.txt [join [riot::edges::vectors]]" .endc
    bench::write_deck $folder "readout alone on the pair's edge rates, setting $setting, $form sources" $corner $temperature $lines
}

# Run ngspice on one thread in a run folder, and give the wall time
#
# A prefix such as a timing command goes before ngspice.
proc readout_edges::execute {folder what {prefix {}}} {
    global env

    # Run from the run folder for its settings file
    set home [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set begun [clock milliseconds]
    set status [catch {exec {*}$prefix ngspice -b deck.sp > ngspice.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    cd $home
    unset env(SPICE_USERINIT_DIR)
    array set env $saved
    if {$status} {
        error "ngspice failed on $what after $seconds s: [string range $message 0 200]"
    }
    bench::check_log [bench::read_file [file join $folder ngspice.log]] $what
    return $seconds
}

# Read the record of a finished run
proc readout_edges::result {folder} {
    variable vdd
    variable record_from
    set data [riot::edges::read_data [file join $folder edges.txt]]
    return [riot::edges::record $data $vdd $record_from]
}

# Run the deck at a setting in a fresh folder, and give the record and the wall time
proc readout_edges::run {setting folder} {
    file delete -force $folder
    deck $setting $folder
    set seconds [execute $folder "readout at $setting"]
    return [list [result $folder] $seconds]
}

# Run the stimulus alone at a fixed largest step, and measure every edge
#
# Returns the count of timepoints and, for each source, a list of its edges
# as sense, the 50% time less the stimulus's, and the 10-90% time. Each
# source drives 1 kohm so that the circuit holds no charge. The step is then
# set only by the largest step and by breakpoints, and any breakpoint shows
# as timepoints beyond stop / step.
proc readout_edges::measure_sources {form step folder} {
    variable vdd
    variable stop
    variable corner
    variable temperature
    file delete -force $folder

    set lines [list {*}[sources $form] "REN en 0 1k" "RCLK clk_out 0 1k" "RCCO cco_out 0 1k" \
        ".option method=gear reltol=1e-4" .control "tran $step $stop 0 $step"]

    # Measure each edge from its stimulus time, because meas prints 7 digits
    #
    # meas still rounds the at= time to 7 digits, 0.5 ps near 4 us, so a
    # 50% time reads up to 0.5 ps off.
    set names {}
    set low [expr {0.1 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set high [expr {0.9 * $vdd}]
    foreach source {en clk_out cco_out} {
        set count [dict create rise 0 fall 0]
        foreach edge [dict get [stimulus] $source edges] {
            lassign $edge sense time
            dict incr count $sense
            set number [dict get $count $sense]
            set name ${source}_$sense$number
            lassign [expr {$sense eq "rise" ? [list $low $high] : [list $high $low]}] first last
            lappend names ${name}_offset ${name}_width
            lappend lines \
                "meas tran m_${name}_offset trig at=[format %.10e $time] targ v($source) val=$middle $sense=$number" \
                "meas tran m_${name}_width trig v($source) val=$first $sense=$number targ v($source) val=$last $sense=$number"
        }
    }

    # Print the results alone, because meas adds its trig and targ times to each line
    foreach name $names {
        lappend lines "let $name = m_$name" "print $name"
    }
    lappend lines "let points = length(time)" "print points" .endc
    bench::write_deck $folder "stimulus alone, $form sources, largest step $step" $corner $temperature $lines
    execute $folder "$form stimulus"
    set values [bench::values [bench::read_file [file join $folder ngspice.log]] [list points {*}$names] "$form stimulus"]

    # Pair each measured edge with its sense
    set result [dict create step $step points [expr {int([dict get $values points])}]]
    foreach source {en clk_out cco_out} {
        set count [dict create rise 0 fall 0]
        set edges {}
        foreach edge [dict get [stimulus] $source edges] {
            set sense [lindex $edge 0]
            dict incr count $sense
            set name ${source}_$sense[dict get $count $sense]
            lappend edges [list $sense [dict get $values ${name}_offset] [dict get $values ${name}_width]]
        }
        dict set result $source $edges
    }
    return $result
}

# Find the worst 50% time and the worst 10-90% time of a measured source
#
# Returns a dict of offset and width, each the largest difference from the
# stimulus and the edge that gave it.
proc readout_edges::worst {measured source} {
    if {![dict exists $measured $source]} {
        error "the measured stimulus has no $source"
    }
    set expected [dict get [stimulus] $source edges]
    set found [dict get $measured $source]
    if {[llength $found] != [llength $expected]} {
        error "$source has [llength $found] measured edges against the stimulus's [llength $expected]"
    }
    set worst [dict create offset {0 none} width {0 none}]
    set count [dict create rise 0 fall 0]
    set number 0
    foreach edge $found reference $expected {
        incr number
        lassign $edge sense offset width
        if {$sense ne [lindex $reference 0]} {
            error "$source edge $number is a $sense against the stimulus's [lindex $reference 0]"
        }
        dict incr count $sense
        set rate [lindex [rates $source] [expr {$sense eq "rise" ? 0 : 1}]]
        foreach kind {offset width} deviation [list $offset [expr {$width - $rate}]] {
            if {abs($deviation) > [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list [expr {abs($deviation)}] "$sense [dict get $count $sense]"]
            }
        }
    }
    return $worst
}

# Check a measured stimulus against its own edges and against breakpoints
#
# Returns the list of problems, empty when every 50% time and every 10-90%
# time lies within the tolerance and the run took no more than the slack
# of timepoints beyond stop / step.
proc readout_edges::check_sources {measured} {
    variable stop
    variable edge_tolerance
    variable point_slack
    foreach key {step points} {
        if {![dict exists $measured $key]} {
            error "the measured stimulus has no $key"
        }
    }

    # Compare the worst edge of each source
    set problems {}
    foreach source {en clk_out cco_out} {
        set worst [worst $measured $source]
        foreach kind {offset width} label {"50% time" "10-90% time"} {
            lassign [dict get $worst $kind] deviation edge
            if {$deviation > $edge_tolerance} {
                lappend problems [format "%s %s: %s %.2f ps from the stimulus's" $source $edge $label [expr {$deviation * 1e12}]]
            }
        }
    }

    # Count the timepoints that only breakpoints can add
    set extra [expr {[dict get $measured points] - round($stop / [dict get $measured step])}]
    if {$extra > $point_slack} {
        lappend problems "$extra timepoints beyond stop / step, so ngspice set breakpoints"
    }
    return $problems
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
