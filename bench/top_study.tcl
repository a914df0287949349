# Top bench settings study runs

namespace eval top_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable current 5e-06
    variable enable_delay 1e-06
    variable load 5e-14

}
source [file join $top_study::here ngspice.tcl]
source [file join $top_study::root lib riot top.tcl]
source [file join $top_study::root lib riot edges.tcl]

proc top_study::usage {} {
    puts stderr "usage: tclsh bench/top_study.tcl -netlist FILE -corner NAME -temp C -setting NAME -stop S -o DIR \[-vdd V\] \[-current A\] \[-cap F\]"
    exit 2
}

# Write the deck of one run
proc top_study::deck {netlist corner temperature vdd setting stop folder current capacitance} {
    variable root
    variable enable_delay
    variable load
    set kit $::env(PDK_ROOT)/sky130A
    set rise [expr {$enable_delay + 10e-9}]
    set words [join [lmap bit {0 1 2 3 4 5 6 7} {string cat word $bit}]]
    set lines [list \
        ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [file join $root views readout.spice]" \
        ".include [file normalize $netlist]" \
        "VDD vdd 0 $vdd" \
        "VEN en 0 pwl(0 0 $enable_delay 0 $rise $vdd)" \
        "ISINK iin 0 $current" \
        "XDUT vdd 0 en iin cco_out clk_out osc_pair" \
        "XRO vdd 0 en clk_out cco_out done $words readout" \
        "CCCO cco_out 0 $load" \
        "CCLK clk_out 0 $load"]
    if {$capacitance > 0} {
        lappend lines "CIIN iin 0 $capacitance"
    }
    lappend lines [riot::top::option_line $setting] .control "save [join [riot::edges::vectors]]"
    lappend lines [riot::top::tran_line $setting $stop] "rusage all" \
        "set wr_singlescale" "set wr_vecnames" "wrdata edges.txt [join [riot::edges::vectors]]" .endc
    bench::write_deck $folder "top: osc_pair and the readout at $current A, setting $setting" $corner $temperature $lines
}

proc top_study::main {arguments} {
    variable current
    set options [dict create -vdd 1.2 -current $current -cap 0]
    foreach {key value} $arguments {
        if {$key ni {-netlist -corner -temp -setting -stop -o -vdd -current -cap}} {
            usage
        }
        dict set options $key $value
    }
    foreach key {-netlist -corner -temp -setting -stop -o} {
        if {![dict exists $options $key]} {
            usage
        }
    }
    set folder [dict get $options -o]
    file delete -force $folder
    deck [dict get $options -netlist] [dict get $options -corner] [dict get $options -temp] \
        [dict get $options -vdd] [dict get $options -setting] [dict get $options -stop] $folder \
        [dict get $options -current] [dict get $options -cap]

    # Run ngspice on one thread and keep its wall and CPU times
    if {![file executable /usr/bin/time]} {
        puts stderr "top_study: /usr/bin/time is missing (Debian package time)"
        exit 1
    }
    puts "top_study: [dict get $options -setting] at [dict get $options -corner], [dict get $options -temp] C started"
    set begun [clock milliseconds]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U" -o cpu.txt ngspice -b deck.sp > ngspice.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    bench::write_file wall.txt "$seconds\n"
    if {$status} {
        puts "top_study: ngspice failed after $seconds s: [string range $message 0 200]"
        exit 1
    }
    bench::check_log [bench::read_file ngspice.log] top_study
    puts "top_study: finished in $seconds s"
}

top_study::main $argv
