# Oscillator pair top cell
namespace eval riot::pair {
    variable ports {VDD VSS EN IIN CCO_OUT CLK_OUT}
    variable classes {EN input IIN inout CCO_OUT output CLK_OUT output}

    # The output loads stand for a counter's clock pins and a short route.
    # The clock Schmitt stage is long so its crowbar current stays small
    # while the ring's slow edges cross it. Its stacked PMOS are lvt: with
    # standard ones the lower trip point fell to 70 mV at sf, -40 C, 1.1 V.
    # The benches measure the first whole clock period after EN rises, which
    # differs from the next by a few percent at most, so they settle no clock
    # period first.
    variable settings {
        enable_first   {0.42 0.84 0.15}
        enable_second  {1 2 0.15}
        output_first   {0.42 0.84 0.15}
        output_second  {1 2 0.15}
        schmitt        {0.42 1}
        output_load    50e-15
        sink           1e-6
        pair_current   200e-9
        enable_delay   1e-6
        clock_settle   0
        clock_measure  1
        cco_settle     2
        cco_measure    4
        stop_margin    1.15
    }
}

proc riot::pair::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Add a static inverter
proc riot::pair::inverter {listName prefix input output sizes group} {
    upvar 1 $listName devices
    lassign $sizes nwidth pwidth length
    riot::netlist::transistor devices N$prefix nfet $output $input VSS VSS $nwidth $length $group
    riot::netlist::transistor devices P$prefix pfet $output $input VDD VDD $pwidth $length $group
}

# List the top cell: the two oscillators, the enable buffer and the output buffers
#
# EN enters through two inverters so that both oscillators see one buffered
# enable (ENI) with a sharp edge. The CCO output is full swing already and
# gets two inverters. The ring node swings slowly, about 1 us an edge, so
# the clock output goes through a Schmitt stage of long devices first.
proc riot::pair::devices {} {
    set devices {}
    riot::pair::inverter devices EA EN ENB [setting enable_first] "enable buffer"
    riot::pair::inverter devices EB ENB ENI [setting enable_second] "enable buffer"

    riot::netlist::block devices CCO cco {VDD VSS ENI IIN CO} oscillators
    riot::netlist::block devices RING ring_clock {VDD VSS ENI CK} oscillators

    riot::pair::inverter devices OA CO COB [setting output_first] "CCO output"
    riot::pair::inverter devices OB COB CCO_OUT [setting output_second] "CCO output"

    lassign [setting schmitt] width length
    set group "clock output"
    riot::netlist::transistor devices SP1 pfet_lvt SPM CK VDD VDD $width $length $group
    riot::netlist::transistor devices SP2 pfet_lvt CKB CK SPM VDD $width $length $group
    riot::netlist::transistor devices SN2 nfet CKB CK SNM VSS $width $length $group
    riot::netlist::transistor devices SN1 nfet SNM CK VSS VSS $width $length $group
    riot::netlist::transistor devices SPF pfet SPM CKB VSS VDD $width $length $group
    riot::netlist::transistor devices SNF nfet SNM CKB VDD VSS $width $length $group
    riot::pair::inverter devices OC CKB CLK_OUT [setting output_second] $group
    return $devices
}

# Return the slowest clock and CCO periods the sizer predicts at some supplies
proc riot::pair::slowest_periods {cco_sizes ring_sizes spec current supplies} {
    return [list [expr {1.0 / [riot::ring::slowest $ring_sizes $spec $supplies]}] \
        [expr {1.0 / [riot::cco::slowest $cco_sizes $spec $current $supplies]}]]
}

# Write the common head of a pair bench
proc riot::pair::bench_head {title specName current} {
    set delay [setting enable_delay]
    set load [riot::views::number [setting output_load]]
    set lines [list "* $title" [riot::views::stamp * $specName]]
    lappend lines {VDD vdd 0 {vdd}}
    lappend lines "VEN en 0 pwl(0 0 [riot::views::number $delay] 0 [riot::views::number [expr {$delay + 10e-9}]] {vdd})"
    lappend lines "* Sink the input current as the sensing device does, also below 0 V"
    lappend lines "ISINK iin 0 [riot::views::number $current]"
    lappend lines {XDUT vdd 0 en iin cco_out clk_out osc_pair}
    lappend lines "CCCO cco_out 0 $load" "CCLK clk_out 0 $load"
    lappend lines {.option method=gear trtol=1} {.control}
    return $lines
}

# Write the edge and swing measures of one output over a count of periods
#
# The levels are those of riot::views::supply_levels. The swing crossings
# are the first ones after the window opens, so an output that starts
# either high or low must still cross 90% and then 10% of the supply before
# the window closes.
proc riot::pair::edges {tag node first count delay} {
    set last [expr {$first + $count}]
    set lines {}
    lappend lines "meas tran ${tag}_first when v($node)=\$&level_half rise=$first td=$delay"
    lappend lines "meas tran ${tag}_last when v($node)=\$&level_half rise=$last td=$delay"
    lappend lines "meas tran ${tag}_top when v($node)=\$&level_top rise=1 td=\$&${tag}_first"
    lappend lines "meas tran ${tag}_bottom when v($node)=\$&level_bottom fall=1 td=\$&${tag}_first"
    lappend lines "echo \"${tag}_edges $count \$&${tag}_first \$&${tag}_last\""
    lappend lines "echo \"${tag}_swing \$&${tag}_top \$&${tag}_bottom\""
    return $lines
}

# Write the supply bench: EN low at the operating point, then a whole clock period at 1 uA
#
# The operating point is taken with EN at its starting level, low, and the
# sink on, so the clamp has to supply the sink from VSS. A second one at the
# top of the input range gives the clamp's worst voltage. The active current
# is the charge drawn from VDD between two rising clock edges, over their
# distance in time. The run is long enough for the slowest clock at the
# spec's supply only; at 1.1 V the slow corners need a longer stop.
proc riot::pair::supply_bench {cco_sizes ring_sizes spec specName} {
    set vdd [dict get $spec vdd]
    set current [setting sink]
    lassign [slowest_periods $cco_sizes $ring_sizes $spec $current [list $vdd]] clock cco
    set first [expr {[setting clock_settle] + 1}]
    set count [setting clock_measure]
    set delay [setting enable_delay]
    set stop [expr {$delay + [setting stop_margin] * ($first + $count) * $clock}]
    set lines [bench_head "supply: supply current with EN low, and over whole clock periods at [riot::views::number $current] A" $specName $current]
    lappend lines op {let supply_off = -i(vdd)} {let supply_off_iin = v(iin)} {echo "supply_off $&supply_off $&supply_off_iin"}
    set high [riot::views::number [lindex [dict get $spec input_current] 1]]
    lappend lines "alter isink dc=$high" op {let supply_off_iin = v(iin)} "echo \"supply_off_high $high \$&supply_off_iin\""
    lappend lines "alter isink dc=[riot::views::number $current]"
    lappend lines "tran [riot::views::number [expr {$cco / 100.0}]] [riot::views::number $stop]"
    lappend lines {*}[riot::views::supply_levels]
    lappend lines {*}[edges clock clk_out $first $count [riot::views::number $delay]]
    lappend lines {meas tran supply_integral integ i(vdd) from=$&clock_first to=$&clock_last}
    lappend lines {meas tran cco_inside when v(cco_out)=$&level_half rise=1 td=$&clock_first}
    lappend lines {echo "supply_charge $&supply_integral $&cco_inside"}
    lappend lines {.endc} {.end}
    return [join $lines \n]\n
}

# Write the pair bench: CCO over clock frequency at 200 nA, both from one run
#
# The run is long enough for the slowest clock and CCO over the whole supply
# range, so the same deck serves the crossing runs at 1.1 and 1.3 V.
proc riot::pair::pair_bench {cco_sizes ring_sizes spec specName} {
    set current [setting pair_current]
    lassign [slowest_periods $cco_sizes $ring_sizes $spec $current [riot::cco::supplies $spec]] clock cco
    set clock_first [expr {[setting clock_settle] + 1}]
    set clock_count [setting clock_measure]
    set cco_first [expr {[setting cco_settle] + 1}]
    set cco_count [setting cco_measure]
    set delay [setting enable_delay]
    set stop [expr {$delay + [setting stop_margin] * max(($clock_first + $clock_count) * $clock, ($cco_first + $cco_count) * $cco)}]
    set lines [bench_head "pair: CCO frequency at [riot::views::number $current] A over the clock frequency" $specName $current]
    lappend lines "tran [riot::views::number [expr {$cco / 400.0}]] [riot::views::number $stop]"
    lappend lines {*}[riot::views::supply_levels]
    lappend lines {*}[edges clock clk_out $clock_first $clock_count [riot::views::number $delay]]
    lappend lines {*}[edges cco cco_out $cco_first $cco_count [riot::views::number $delay]]
    lappend lines {.endc} {.end}
    return [join $lines \n]\n
}
