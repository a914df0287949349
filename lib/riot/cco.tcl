# Current-controlled oscillator sizing
namespace eval riot::cco {
    variable settings {
        ratio_margin    1.4
        ratio_spread    2.4
        delay_budget    0.03
        supply_tolerance 0.1
        trip_supplies   {1.1 1.2 1.3}
        iin_low         0.15
        iin_high        0.6
        cascode_min     0.15
        margin          0.02
        mirror_lengths  {2 4 8}
        mirror_widths   {16 32 64 128}
        mirror_finger   16
        mirror_sigma    0.015
        mirror_drift    0.75
        saturation      0.1
        switch_widths   {2 4 8 16}
        switch_length   1
        target_std      {1 2 3 4}
        target_lvt      {16 24 32}
        native          {2 0.9}
        cut             {16 1}
        gate_oxide      8.4e-15
        wire_load       20e-15
        timing_load     70e-15
        threshold       schmitt_w0p84
        threshold_sizes {0.84 0.42 0.84}
        inverter_widths {0.42 0.64 0.84 1.26}
        driver          {2 0.15 4 1}
        series_length   0.9
        series_widths   {0 1 1.5 2 3 4}
        linearity_corners {tt ss ff}
    }
}

proc riot::cco::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Name a table geometry from its parts
proc riot::cco::geometry {prefix width length} {
    set name [format "%s_w%s_l%s" $prefix [string map {. p} [format %g $width]] [string map {. p} [format %g $length]]]
    return $name
}

# Set the CCO frequency at the top of the range from the frequency plan
proc riot::cco::target_frequency {spec} {
    lassign [dict get $spec input_current] low high
    lassign [dict get $spec clock] clock_low clock_high
    set centre [expr {sqrt($clock_low * $clock_high)}]
    set ratio [expr {$high / $low * [setting ratio_margin] * sqrt([setting ratio_spread])}]
    return [expr {$ratio * $centre}]
}

# Find the upper trip point of the Schmitt threshold stage at a supply
#
# The capacitor only ramps upward through the stage, so the upper trip point
# is the oscillator's threshold. The device table holds it at three supplies,
# and the sizer interpolates between them.
proc riot::cco::threshold_voltage {sizes vdd corner temperature} {
    set supplies [setting trip_supplies]
    if {$vdd < [lindex $supplies 0] - 1e-9 || $vdd > [lindex $supplies end] + 1e-9} {
        return -code error -errorcode {RIOT SPEC vdd} \
            "vdd: the device table holds the threshold stage's trip point from [lindex $supplies 0] to [lindex $supplies end] V only, not at $vdd V"
    }
    set stage [dict get $sizes threshold]
    foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] {
        if {$vdd <= $high + 1e-9} break
    }
    set name_low trip_[string map {. v} [format %.1f $low]]
    set name_high trip_[string map {. v} [format %.1f $high]]
    set trip_low [riot::devices::figure $stage $corner $temperature $name_low]
    set trip_high [riot::devices::figure $stage $corner $temperature $name_high]
    return [expr {$trip_low + ($trip_high - $trip_low) * ($vdd - $low) / ($high - $low)}]
}

# Find the MIM capacitance per square micron at a corner
proc riot::cco::mim_density {corner temperature} {
    lassign [riot::devices::size mim_w22_l22] width length
    return [expr {[riot::devices::figure mim_w22_l22 $corner $temperature cap] / ($width * $length)}]
}

# Size each timing capacitor for the target frequency at tt and 27 C
proc riot::cco::timing_side {sizes spec} {
    lassign [dict get $spec input_current] low high
    set vdd [dict get $spec vdd]
    set vm [threshold_voltage $sizes $vdd tt 27]
    set capacitance [expr {$high / (2.0 * $vm * [target_frequency $spec])}]
    set side [expr {sqrt($capacitance / [mim_density tt 27])}]
    return [expr {ceil($side * 2.0) / 2.0}]
}

# Return the drain current of a saturated device at full gate drive
proc riot::cco::on_current {geometry width length vdd corner temperature} {
    set vth [riot::devices::figure $geometry $corner $temperature vth]
    set kp [riot::devices::figure $geometry $corner $temperature kp]
    set overdrive [expr {max($vdd - $vth, 0.05)}]
    return [expr {0.5 * $kp * $width / $length * $overdrive * $overdrive}]
}

# Estimate the constant loop delay from the crossing to the other charge switch
#
# The chain is the regenerating threshold stage, two gain stages, the latch
# pull-up and the switch driver, which pulls the switch gate by the full
# supply. Each other stage moves its load by half the supply.
proc riot::cco::loop_delay {sizes vdd corner temperature} {
    lassign [dict get $sizes inverter] wn wp
    lassign [dict get $sizes latch] wln wlp
    lassign [setting threshold_sizes] stack feedback pull_up
    lassign [setting driver] driver_n driver_n_length driver_p driver_p_length
    set oxide [setting gate_oxide]
    set wire [setting wire_load]
    set swing [expr {0.5 * $vdd}]
    set switch_width [dict get $sizes switch_width]
    set length 0.35

    # Pull the threshold output down through the two stacked NMOS
    set stage_load [expr {$oxide * $length * ($wn + $wp) + $wire}]
    set threshold_load [expr {$stage_load + $oxide * $length * $feedback}]
    set stack_current [expr {0.5 * [on_current inverter_n_w0p42_l0p35 $stack $length $vdd $corner $temperature]}]
    set delay [expr {$threshold_load * $swing / $stack_current}]

    # Add the two gain stages, the second driving two latch gates
    set latch_input [expr {$oxide * $length * ($wln + $wlp) + $wire}]
    set pull_up [on_current inverter_p_w0p42_l0p35 $wp $length $vdd $corner $temperature]
    set pull_down [on_current inverter_n_w0p42_l0p35 $wn $length $vdd $corner $temperature]
    set delay [expr {$delay + $stage_load * $swing / $pull_up + $latch_input * $swing / $pull_down}]

    # Add the latch pull-up into its neighbour, the driver, the discharge gate and the output buffer
    set driver_gates [expr {$driver_n * $driver_n_length + $driver_p * $driver_p_length}]
    set latch_load [expr {$oxide * ($length * ($wln + $wlp) + $driver_gates + 1.0 * 1.0 + 1.0 * 0.15 + 0.42 * 1.0 + 1.0 * 1.0) + $wire}]
    set latch_pull_up [on_current latch_p_w0p84_l0p35 $wlp $length $vdd $corner $temperature]
    set delay [expr {$delay + $latch_load * $swing / $latch_pull_up}]

    # Add the driver pulling the switch gate down by the full supply
    set switch_load [expr {$oxide * $switch_width * [setting switch_length] + 2.0 * $wire}]
    set driver_current [on_current switch_n_w1_l0p15 $driver_n $driver_n_length $vdd $corner $temperature]
    set delay [expr {$delay + $switch_load * $vdd / $driver_current}]

    # Add half the handover, while both switches share the current: the near
    # output falls through the latch's stacked NMOS, then the other driver's
    # PMOS lifts the old switch's gate by half the supply
    set near_fall [expr {$latch_load * $swing / (0.5 * [on_current inverter_n_w0p42_l0p35 $wln $length $vdd $corner $temperature])}]
    set driver_rise [expr {$switch_load * $swing / [on_current logic_p_lvt_w1_l1 $driver_p $driver_p_length $vdd $corner $temperature]}]
    return [expr {$delay + 0.5 * ($near_fall + $driver_rise)}]
}

# Look up a diode figure at one end of the range
proc riot::cco::diode {geometry corner temperature end} {
    return [riot::devices::figure $geometry $corner $temperature vgs_diode_$end]
}

# Name the mirror and switch geometries of a set of sizes
proc riot::cco::mirror_geometry {sizes} {
    return [geometry pmos_mirror [dict get $sizes mirror_width] [dict get $sizes mirror_length]]
}

proc riot::cco::switch_geometry {sizes} {
    return [geometry switch_p_lvt [dict get $sizes switch_width] [setting switch_length]]
}

# Work out the input branch voltages at one corner and one end of the range
proc riot::cco::headroom {sizes vdd corner temperature end current} {
    set standard [geometry nref [dict get $sizes target_std] 1]
    set low_threshold [geometry nref_lvt [dict get $sizes target_lvt] 1]
    set iin [expr {[diode $standard $corner $temperature $end] - [diode $low_threshold $corner $temperature $end]}]
    set vsg [diode [mirror_geometry $sizes] $corner $temperature $end]
    set vcut [cut_drop $vdd $corner $temperature $current]
    set vds [expr {$vdd - $vcut - $vsg - $iin}]
    return [dict create iin $iin vsg $vsg vcut $vcut vds $vds]
}

# Return the drop across a PMOS supply cut in its linear region
proc riot::cco::cut_drop {vdd corner temperature current} {
    lassign [setting cut] cut_width cut_length
    set cut [geometry cut_p $cut_width $cut_length]
    set vth [riot::devices::figure $cut $corner $temperature vth]
    set kp [riot::devices::figure $cut $corner $temperature kp]
    return [expr {$current / ($kp * $cut_width / $cut_length * ($vdd - $vth))}]
}

# Interpolate a figure between the two ends of the range in log(I)
proc riot::cco::between_ends {geometry corner temperature figure_low figure_high current} {
    set low [riot::devices::figure $geometry $corner $temperature $figure_low]
    set high [riot::devices::figure $geometry $corner $temperature $figure_high]
    set share [expr {log($current / 200e-9) / log(5e-6 / 200e-9)}]
    return [expr {$low + ($high - $low) * $share}]
}

# Find the voltage of the mirror output node while a switch conducts
#
# The switch gate is at VSS, so the node sits at the switch's own gate
# voltage for the current, or above the top of the ramp where that is higher.
proc riot::cco::output_node {sizes vdd corner temperature current} {
    set switch [between_ends [switch_geometry $sizes] $corner $temperature vgs_diode_200n vgs_diode_5u $current]
    return [expr {max($switch, [threshold_voltage $sizes $vdd $corner $temperature])}]
}

# Return the copy gain of the mirror from channel-length modulation
#
# The diode sees its own gate voltage across it and the output sees the
# rest of the supply above the switch, so the copy drifts with current and
# supply by the difference over the Early voltage.
proc riot::cco::mirror_gain {sizes vdd corner temperature current} {
    set mirror [mirror_geometry $sizes]
    set diode_vsd [between_ends $mirror $corner $temperature vgs_diode_200n vgs_diode_5u $current]
    set early [between_ends $mirror $corner $temperature early_200n early_5u $current]
    set output_vsd [expr {$vdd - [cut_drop $vdd $corner $temperature $current] - [output_node $sizes $vdd $corner $temperature $current]}]
    return [expr {(1.0 + $output_vsd / $early) / (1.0 + $diode_vsd / $early)}]
}

# Return the least margin of the mirror output against saturation at 5 uA
proc riot::cco::output_margin {sizes vdd corner temperature} {
    set mirror [mirror_geometry $sizes]
    set overdrive [expr {max([diode $mirror $corner $temperature 5u] - [riot::devices::figure $mirror $corner $temperature vth], 0.0)}]
    set output_vsd [expr {$vdd - [cut_drop $vdd $corner $temperature 5e-6] - [output_node $sizes $vdd $corner $temperature 5e-6]}]
    return [expr {$output_vsd - $overdrive - [setting saturation]}]
}

# Return the sigma of the mirror's copy at 1 uA from threshold mismatch
#
# Both devices carry sigma_vth, and gm/I comes from the diode voltages at
# the two ends of the range.
proc riot::cco::mirror_sigma {sizes} {
    set mirror [mirror_geometry $sizes]
    set sigma [riot::devices::figure $mirror tt 27 sigma_vth]
    set span [expr {[diode $mirror tt 27 5u] - [diode $mirror tt 27 200n]}]
    return [expr {sqrt(2.0) * $sigma * log(5e-6 / 200e-9) / $span}]
}

# Return the supplies the CCO must serve
proc riot::cco::supplies {spec} {
    set vdd [dict get $spec vdd]
    set tolerance [setting supply_tolerance]
    return [list [expr {$vdd - $tolerance}] $vdd [expr {$vdd + $tolerance}]]
}

# Return the worst linearity of a response over the supplies, corners and temperatures
#
# The response is a command that takes the supply, corner, temperature and
# current and returns the frequency, or a stand-in proportional to it.
proc riot::cco::worst_linearity {spec response} {
    lassign [dict get $spec input_current] low high
    set worst 0.0
    foreach vdd [supplies $spec] {
        foreach corner [dict get $spec corners] {
            foreach temperature [dict get $spec temperatures] {
                set points {}
                foreach current [riot::measure::grid $low $high] {
                    lappend points [list $current [{*}$response $vdd $corner $temperature $current]]
                }
                set worst [expr {max($worst, [riot::measure::linearity $points])}]
            }
        }
    }
    return $worst
}

# Return the worst linearity of the mirror's drift alone over the supply range
proc riot::cco::drift_linearity {sizes spec} {
    return [worst_linearity $spec [list apply {{sizes vdd corner temperature current} {
        expr {$current * [riot::cco::mirror_gain $sizes $vdd $corner $temperature $current]}
    }} $sizes]]
}

# Check the headroom rules over every corner, temperature and range end
proc riot::cco::headroom_table {sizes spec} {
    lassign [dict get $spec input_current] low high
    set vdd [dict get $spec vdd]
    set rows {}
    foreach corner [dict get $spec corners] {
        foreach temperature [dict get $spec temperatures] {
            foreach end {200n 5u} current [list $low $high] {
                set row [headroom $sizes $vdd $corner $temperature $end $current]
                dict set row corner $corner
                dict set row temperature $temperature
                dict set row current $current
                lappend rows $row
            }
        }
    }
    return $rows
}

# Return the smallest margin of a headroom table against the rules
proc riot::cco::headroom_margin {rows} {
    set worst Inf
    foreach row $rows {
        set iin [dict get $row iin]
        set worst [expr {min($worst, $iin - [setting iin_low], [setting iin_high] - $iin, [dict get $row vds] - [setting cascode_min])}]
    }
    return $worst
}

# Estimate how late the threshold stage's output falls on a ramp
#
# Before the feedback takes over, the output current grows as gm times the
# ramp rate times the time and has to move the stage's load by half the
# supply: t = sqrt(C_load VDD / (gm dV/dt)). The NMOS stack counts at half
# its width. The lateness falls as 1/sqrt(I), so it bends the response but is
# no constant delay.
proc riot::cco::ramp_delay {sizes vdd corner temperature current capacitance} {
    lassign [dict get $sizes inverter] wn wp
    lassign [setting threshold_sizes] stack feedback pull_up
    set trip [threshold_voltage $sizes $vdd $corner $temperature]
    set vtn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature vth]
    set vtp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature vth]
    set kn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature kp]
    set kp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature kp]
    set floor 0.05
    set gm [expr {$kn * 0.5 * $stack / 0.35 * max($trip - $vtn, $floor) + $kp * $pull_up / 0.35 * max($vdd - $trip - $vtp, $floor)}]
    set load [expr {[setting gate_oxide] * 0.35 * ($wn + $wp + $feedback) + [setting wire_load]}]
    set slope [expr {$current / $capacitance}]
    return [expr {sqrt($load * $vdd / ($gm * $slope))}]
}

# Return the slowest prediction at one current over some supplies, every corner and temperature
proc riot::cco::slowest {sizes spec current supplies} {
    set slowest Inf
    foreach vdd $supplies {
        foreach corner [dict get $spec corners] {
            foreach temperature [dict get $spec temperatures] {
                set slowest [expr {min($slowest, [predict $sizes $spec $corner $temperature $current $vdd])}]
            }
        }
    }
    return $slowest
}

# Predict the CCO frequency at one current and supply
#
# Passive names the table corner whose MIM density to take (tt, ss or ff
# for nominal, high or low); it is the process corner's own by default.
proc riot::cco::predict {sizes spec corner temperature current {vdd ""} {passive ""}} {
    if {$vdd eq ""} {
        set vdd [dict get $spec vdd]
    }
    if {$passive eq ""} {
        set passive $corner
    }
    set side [dict get $sizes timing_side]
    set capacitance [expr {[mim_density $passive $temperature] * $side * $side + [parasitic $sizes]}]
    set trip [threshold_voltage $sizes $vdd $corner $temperature]
    set delay [loop_delay $sizes $vdd $corner $temperature]
    set late [ramp_delay $sizes $vdd $corner $temperature $current $capacitance]
    set early [expr {[series_resistance $sizes $vdd $corner $temperature] * $capacitance}]
    set charge [expr {$current * [mirror_gain $sizes $vdd $corner $temperature $current]}]
    return [expr {1.0 / (2.0 * $capacitance * $trip / $charge + 2.0 * ($delay + $late - $early))}]
}

# Add the gates and switch drains that load each timing node
proc riot::cco::parasitic {sizes} {
    lassign [setting threshold_sizes] stack feedback pull_up
    set gates [expr {[setting gate_oxide] * 0.35 * (2.0 * $stack + $pull_up)}]
    return [expr {$gates + [setting timing_load]}]
}

# List the mirror candidates, least gate area first and the longer of two equal areas first
proc riot::cco::mirror_candidates {} {
    set candidates {}
    foreach length [setting mirror_lengths] {
        foreach width [setting mirror_widths] {
            lappend candidates [list [expr {$width * $length}] $length $width]
        }
    }
    return [lsort -real -index 0 [lsort -real -decreasing -index 1 $candidates]]
}

# Pick the target pair with the largest headroom margin for a mirror
proc riot::cco::target_pair {sizes spec} {
    set best {}
    foreach standard [setting target_std] {
        foreach low_threshold [setting target_lvt] {
            set trial [dict replace $sizes target_std $standard target_lvt $low_threshold]
            set margin [headroom_margin [headroom_table $trial $spec]]
            if {$best eq "" || $margin > [lindex $best 0]} {
                set best [list $margin $trial]
            }
        }
    }
    return $best
}

# Pick the narrowest charge switch that keeps the mirror output saturated at the low supply end
proc riot::cco::switch_width {sizes spec} {
    set vdd [lindex [supplies $spec] 0]
    foreach width [setting switch_widths] {
        set trial [dict replace $sizes switch_width $width]
        set worst Inf
        foreach corner [dict get $spec corners] {
            foreach temperature [dict get $spec temperatures] {
                set worst [expr {min($worst, [output_margin $trial $vdd $corner $temperature])}]
            }
        }
        if {$worst >= 0.0} {
            return [list $width $worst]
        }
    }
    return {}
}

# Size the CCO from the spec
proc riot::cco::size {spec} {
    set vdd [dict get $spec vdd]
    lassign [dict get $spec input_current] low high
    if {abs($low - 200e-9) > 1e-12 || abs($high - 5e-6) > 1e-12} {
        return -code error -errorcode {RIOT SPEC input_current} \
            "input_current: the device table holds the diode figures at 200 nA and 5 uA only; recharacterise for $low to $high A"
    }
    set sizes [dict create inverter {0.42 0.42} latch {0.42 0.84} threshold [setting threshold]]
    foreach supply [supplies $spec] {
        threshold_voltage $sizes $supply tt 27
    }

    # Pick the least mirror that closes the headroom, the output's saturation, mismatch and drift
    set chosen {}
    set reasons {}
    foreach candidate [mirror_candidates] {
        lassign $candidate area length width
        set trial [dict replace $sizes mirror_width $width mirror_length $length]
        lassign [target_pair $trial $spec] margin trial
        if {$margin < [setting margin]} {
            lappend reasons "$width/$length headroom"
            continue
        }
        set switch [switch_width $trial $spec]
        if {$switch eq ""} {
            lappend reasons "$width/$length saturation"
            continue
        }
        set trial [dict replace $trial switch_width [lindex $switch 0] output_margin [lindex $switch 1] headroom $margin]
        set sigma [mirror_sigma $trial]
        if {$sigma > [setting mirror_sigma]} {
            lappend reasons "$width/$length mismatch"
            continue
        }
        set drift [drift_linearity $trial $spec]
        if {$drift > [setting mirror_drift]} {
            lappend reasons "$width/$length drift"
            continue
        }
        set chosen [dict replace $trial sigma $sigma drift $drift]
        break
    }
    if {$chosen eq ""} {
        return -code error -errorcode {RIOT SPEC vdd} \
            "vdd: no mirror closes headroom, saturation, mismatch and drift at $vdd V ([join $reasons {, }])"
    }
    set sizes $chosen

    # Widen the gain stages and latch until the loop delay fits
    set frequency [target_frequency $spec]
    set fitted 0
    foreach width [setting inverter_widths] {
        dict set sizes inverter [list $width $width]
        dict set sizes latch [list $width [expr {2.0 * $width}]]
        set worst 0.0
        foreach corner [dict get $spec corners] {
            foreach temperature [dict get $spec temperatures] {
                set worst [expr {max($worst, 2.0 * [loop_delay $sizes $vdd $corner $temperature] * $frequency)}]
            }
        }
        if {$worst <= [setting delay_budget]} {
            set fitted 1
            break
        }
    }
    if {!$fitted} {
        return -code error -errorcode {RIOT SPEC vdd} \
            "vdd: the loop delay takes [format %.1f [expr {100 * $worst}]]% of the period at $frequency Hz, over the 3% budget"
    }
    dict set sizes delay_share $worst
    dict set sizes timing_side [timing_side $sizes $spec]

    # Pick the series native that best straightens the predicted sweep over the supply range
    dict set sizes compensation [compensation $sizes $spec]
    return $sizes
}

# Return the worst predicted linearity over the corners, temperatures and supplies
proc riot::cco::predicted_linearity {sizes spec} {
    return [worst_linearity $spec [list apply {{sizes spec vdd corner temperature current} {
        riot::cco::predict $sizes $spec $corner $temperature $current $vdd
    }} $sizes $spec]]
}

# Return the on-resistance of the series native at the threshold crossing
#
# Its gate is at VDD and its source near the trip point when the stage
# trips, so it conducts in its linear region with an overdrive of
# VDD - V+ - Vt.
proc riot::cco::series_resistance {sizes vdd corner temperature} {
    set width [dict get $sizes compensation]
    if {$width == 0} {
        return 0.0
    }
    set trip [threshold_voltage $sizes $vdd $corner $temperature]
    set vth [riot::devices::figure native_w2_l0p9 $corner $temperature vth]
    set kp [riot::devices::figure native_w2_l0p9 $corner $temperature kp]
    set overdrive [expr {max($vdd - $trip - $vth, 0.1)}]
    return [expr {1.0 / ($kp * $width / [setting series_length] * $overdrive)}]
}

# Choose the series native between switch and capacitor
#
# The threshold stage sees the capacitor voltage plus I R, so it trips
# R C earlier at every current, which cancels that much of the loop delay.
# The width is chosen on the corners of the linearity row; sf and fs are
# predicted and reported beside them.
proc riot::cco::compensation {sizes spec} {
    set judged [dict replace $spec corners [linearity_corners $spec]]
    set best {}
    foreach width [setting series_widths] {
        set figure [predicted_linearity [dict replace $sizes compensation $width] $judged]
        if {$best eq "" || $figure < [lindex $best 1] - 1e-9} {
            set best [list $width $figure]
        }
    }
    return [lindex $best 0]
}

# Return the spec's corners that the linearity row judges
proc riot::cco::linearity_corners {spec} {
    set corners {}
    foreach corner [dict get $spec corners] {
        if {$corner in [setting linearity_corners]} {
            lappend corners $corner
        }
    }
    return $corners
}

# Build the CCO device list from its sizes
proc riot::cco::devices {sizes} {
    set devices {}
    set finger [setting mirror_finger]
    set length [dict get $sizes mirror_length]
    set main [expr {int([dict get $sizes mirror_width] / $finger)}]
    set replica [expr {max(1, $main / 2)}]
    set share [expr {double($replica) / $main}]
    lassign [setting native] native_width native_length
    lassign [setting cut] cut_width cut_length
    set standard [expr {[dict get $sizes target_std] * $share}]
    set low_threshold [expr {[dict get $sizes target_lvt] * $share}]
    lassign [dict get $sizes inverter] wn wp
    lassign [dict get $sizes latch] wln wlp
    lassign [setting threshold_sizes] stack feedback pull_up
    lassign [setting driver] driver_n driver_n_length driver_p driver_p_length
    set switch [dict get $sizes switch_width]
    set switch_length [setting switch_length]
    set side [dict get $sizes timing_side]

    # Sense each capacitor through its series native, where there is one
    set series [dict get $sizes compensation]
    lassign [expr {$series > 0 ? {X1 X2} : {C1 C2}}] sense1 sense2

    # Enable inverter
    riot::netlist::transistor devices ENN nfet ENB EN VSS VSS 1 0.15 enable
    riot::netlist::transistor devices ENP pfet_lvt ENB EN VDD VDD 2 1 enable

    # Input branch with native cascode and power-down clamp
    #
    # The clamp feeds the whole 5 uA sink from VSS with EN low. At W/L 1/1
    # IIN fell to -59 mV at ss, 125 C and 1.1 V, so it is twice as wide.
    riot::netlist::transistor devices K0 pfet_lvt S0 ENB VDD VDD $cut_width $cut_length input
    riot::netlist::fingers devices D0 pfet_lvt $main PG PG S0 VDD $finger $length input
    riot::netlist::transistor devices C0 native PG VCG IIN VSS $native_width $native_length input
    riot::netlist::transistor devices CL nfet IIN ENB VSS VSS 2 1 input

    # Target voltage from a standard and an lvt device at the same current
    riot::netlist::transistor devices K1 pfet_lvt S1 ENB VDD VDD [expr {$cut_width * $share}] $cut_length target
    riot::netlist::fingers devices D1 pfet_lvt $replica A PG S1 VDD $finger $length target
    riot::netlist::transistor devices TA nfet A A VSS VSS $standard 1 target
    riot::netlist::transistor devices TB nfet_lvt VDD A VT VSS $low_threshold 1 target
    riot::netlist::transistor devices TS1 nfet VT A VSS VSS $standard 1 target
    riot::netlist::transistor devices TS2 nfet VT A VSS VSS $standard 1 target

    # Replica native and level shift to VF
    riot::netlist::transistor devices K2 pfet_lvt S2 ENB VDD VDD [expr {$cut_width * $share}] $cut_length replica
    riot::netlist::fingers devices D2 pfet_lvt $replica Y PG S2 VDD $finger $length replica
    riot::netlist::transistor devices R0 native Y VF VT VSS [expr {$native_width * $share}] $native_length replica
    riot::netlist::transistor devices RF nfet_lvt VDD Y VF VSS $low_threshold 1 replica
    riot::netlist::transistor devices RS nfet VF A VSS VSS $standard 1 replica
    riot::netlist::transistor devices RY nfet Y ENB VSS VSS 0.42 1 replica
    riot::netlist::transistor devices RC nfet VCG ENB VSS VSS 0.42 1 replica

    # Damp the cascode gate with a lag-lead from VF
    #
    # Through two equal resistors and a capacitor the cascode gate sees half
    # of a fast change of VF and all of a slow one, which damps the loop of
    # mirror gate, replica and IIN. No DC current flows, so V(IIN) is kept.
    riot::netlist::transistor devices RA nfet VF VDD VCG VSS 0.42 14 replica
    riot::netlist::transistor devices RB nfet VCG VDD VK VSS 0.42 14 replica
    riot::netlist::capacitor devices CK VK VSS 45 21.5 replica

    # Mirror copy into the two timing capacitors
    riot::netlist::transistor devices K3 pfet_lvt S3 ENB VDD VDD $cut_width $cut_length mirror
    riot::netlist::fingers devices D3 pfet_lvt $main M PG S3 VDD $finger $length mirror
    riot::netlist::transistor devices S1 pfet_lvt $sense1 W1 M VDD $switch $switch_length switches
    riot::netlist::transistor devices S2 pfet_lvt $sense2 W2 M VDD $switch $switch_length switches
    riot::netlist::transistor devices X1 nfet C1 DIS1 VSS VSS 0.42 0.5 switches
    riot::netlist::transistor devices X2 nfet C2 DIS2 VSS VSS 0.42 0.5 switches
    if {$series > 0} {
        riot::netlist::transistor devices TR1 native X1 VDD C1 VSS $series [setting series_length] timing
        riot::netlist::transistor devices TR2 native X2 VDD C2 VSS $series [setting series_length] timing
    }
    riot::netlist::capacitor devices CT1 C1 VSS $side $side timing
    riot::netlist::capacitor devices CT2 C2 VSS $side $side timing

    # Schmitt threshold stages, each followed by two gain stages. The feedback
    # NMOS holds the stack's middle node up while the output is high, so the
    # stage regenerates at its upper trip point instead of crossing slowly on
    # the ramp.
    foreach side {1 2} sense [list $sense1 $sense2] {
        riot::netlist::transistor devices I${side}N nfet_lvt T$side $sense N$side VSS $stack 0.35 threshold
        riot::netlist::transistor devices I${side}M nfet_lvt N$side $sense VSS VSS $stack 0.35 threshold
        riot::netlist::transistor devices I${side}F nfet_lvt VDD T$side N$side VSS $feedback 0.35 threshold
        riot::netlist::transistor devices I${side}P pfet_lvt T$side $sense VDD VDD $pull_up 0.35 threshold
        riot::netlist::transistor devices J${side}N nfet_lvt U$side T$side VSS VSS $wn 0.35 threshold
        riot::netlist::transistor devices J${side}P pfet_lvt U$side T$side VDD VDD $wp 0.35 threshold
        riot::netlist::transistor devices H${side}N nfet_lvt V$side U$side VSS VSS $wn 0.35 threshold
        riot::netlist::transistor devices H${side}P pfet_lvt V$side U$side VDD VDD $wp 0.35 threshold
    }

    # Latch, held reset while EN is low
    riot::netlist::transistor devices LA1 pfet_lvt Q V1 VDD VDD $wlp 0.35 latch
    riot::netlist::transistor devices LA2 pfet_lvt Q QB VDD VDD $wlp 0.35 latch
    riot::netlist::transistor devices LA3 nfet_lvt Q V1 NA VSS $wln 0.35 latch
    riot::netlist::transistor devices LA4 nfet_lvt NA QB VSS VSS $wln 0.35 latch
    riot::netlist::transistor devices LB1 pfet_lvt QB V2 VDD VDD $wlp 0.35 latch
    riot::netlist::transistor devices LB2 pfet_lvt QB Q VDD VDD $wlp 0.35 latch
    riot::netlist::transistor devices LB3 pfet_lvt QB EN VDD VDD $wlp 0.35 latch
    riot::netlist::transistor devices LB4 nfet_lvt QB V2 NB VSS $wln 0.35 latch
    riot::netlist::transistor devices LB5 nfet_lvt NB Q NC VSS $wln 0.35 latch
    riot::netlist::transistor devices LB6 nfet_lvt NC EN VSS VSS $wln 0.35 latch

    # Drive each charge switch from the far latch output. The strong pull-down
    # turns a switch on as soon as the far output rises, and the other switch
    # turns off only after the near output has fallen, so the charge current
    # always has a path.
    riot::netlist::transistor devices W1N nfet W1 QB VSS VSS $driver_n $driver_n_length drive
    riot::netlist::transistor devices W1P pfet_lvt W1 QB VDD VDD $driver_p $driver_p_length drive
    riot::netlist::transistor devices W2N nfet W2 Q VSS VSS $driver_n $driver_n_length drive
    riot::netlist::transistor devices W2P pfet_lvt W2 Q VDD VDD $driver_p $driver_p_length drive

    # Discharge each capacitor once the far output has fallen, that is after
    # the latch has regenerated; both are on while EN is low
    riot::netlist::transistor devices G1P pfet_lvt DIS1 QB VDD VDD 1 1 discharge
    riot::netlist::transistor devices G1Q pfet_lvt DIS1 EN VDD VDD 1 1 discharge
    riot::netlist::transistor devices G1R pfet_lvt DIS1 Z VDD VDD 1 1 discharge
    riot::netlist::transistor devices G1N nfet DIS1 QB G1 VSS 1 0.15 discharge
    riot::netlist::transistor devices G1M nfet G1 EN G3 VSS 1 0.15 discharge
    riot::netlist::transistor devices G1S nfet G3 Z VSS VSS 1 0.15 discharge

    # Break the tie when both stages have tripped. A start-up burst can lift
    # both capacitors past V+ at once; both latch outputs are then high, both
    # switches are on and neither discharge would ever start. Z falls only in
    # that state and discharges C1, and the latch then resolves.
    riot::netlist::transistor devices ZP1 pfet_lvt Z U1 VDD VDD 1 1 discharge
    riot::netlist::transistor devices ZP2 pfet_lvt Z U2 VDD VDD 1 1 discharge
    riot::netlist::transistor devices ZN1 nfet Z U1 ZM VSS 1 0.15 discharge
    riot::netlist::transistor devices ZN2 nfet ZM U2 VSS VSS 1 0.15 discharge
    riot::netlist::transistor devices G2P pfet_lvt DIS2 Q VDD VDD 1 1 discharge
    riot::netlist::transistor devices G2Q pfet_lvt DIS2 EN VDD VDD 1 1 discharge
    riot::netlist::transistor devices G2N nfet DIS2 Q G2 VSS 1 0.15 discharge
    riot::netlist::transistor devices G2M nfet G2 EN VSS VSS 1 0.15 discharge

    # Buffer QB for the output
    riot::netlist::transistor devices E1N nfet QB1 QB VSS VSS 0.42 1 buffer
    riot::netlist::transistor devices E1P pfet_lvt QB1 QB VDD VDD 1 1 buffer
    riot::netlist::transistor devices F1N nfet QB2 QB1 VSS VSS 1 0.15 buffer
    riot::netlist::transistor devices F1P pfet_lvt QB2 QB1 VDD VDD 2 1 buffer

    # Output inverter
    riot::netlist::transistor devices ON nfet OUT QB2 VSS VSS 1 0.15 output
    riot::netlist::transistor devices OP pfet_lvt OUT QB2 VDD VDD 2 1 output
    return $devices
}
