# Current-controlled oscillator sizing
namespace eval riot::cco {
    variable settings {
        ratio_margin   1.4
        ratio_spread   2.4
        delay_budget   0.03
        iin_low        0.15
        iin_high       0.6
        cascode_min    0.15
        margin         0.02
        mirror_length  8
        mirror_finger  16
        mirror_widths  {32 64 96 128}
        target_std     {1 2 3 4}
        target_lvt     {16 24 32}
        native         {2 0.9}
        cut            {16 1}
        gate_oxide     8.4e-15
        wire_load      20e-15
        timing_load    70e-15
        stage_wire     5e-15
        inverter_widths {0.42 0.64 0.84 1.26}
        series_length  0.9
        series_widths  {0 1 1.5 2 3 4}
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

# Find the switching threshold of the lvt threshold inverter
proc riot::cco::threshold_voltage {sizes vdd corner temperature} {
    set widths [dict get $sizes inverter]
    lassign $widths wn wp
    set length 0.35
    set vtn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature vth]
    set vtp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature vth]
    set kn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature kp]
    set kp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature kp]
    set ratio [expr {sqrt(($kp * $wp) / ($kn * $wn))}]
    return [expr {($vtn + $ratio * ($vdd - $vtp)) / (1.0 + $ratio)}]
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

# Estimate the constant loop delay: two gain stages, the latch and its buffers
proc riot::cco::loop_delay {sizes vdd corner temperature} {
    lassign [dict get $sizes inverter] wn wp
    lassign [dict get $sizes latch] wln wlp
    set oxide [setting gate_oxide]
    set wire [setting wire_load]
    set swing [expr {0.5 * $vdd}]
    lassign [riot::devices::size switch_p_lvt_w2_l1] switch_width switch_length

    # Load each gain stage with the next one, the last with two latch gates
    set stage_load [expr {$oxide * 0.35 * ($wn + $wp) + $wire}]
    set latch_input [expr {$oxide * 0.35 * ($wln + $wlp) + $wire}]
    set pull_down [on_current inverter_n_w0p42_l0p35 $wn 0.35 $vdd $corner $temperature]
    set delay [expr {$stage_load * $swing / $pull_down + $latch_input * $swing / $pull_down}]

    # Add the latch pull-up and its series pull-down into the first buffer
    set buffer_input [expr {$oxide * (0.42 * 0.15 + 0.42 * 1.0) + $wire}]
    set latch_pull_up [on_current latch_p_w0p84_l0p35 $wlp 0.35 $vdd $corner $temperature]
    set latch_pull_down [expr {0.5 * [on_current inverter_n_w0p42_l0p35 $wln 0.35 $vdd $corner $temperature]}]
    set delay [expr {$delay + $buffer_input * $swing / $latch_pull_up + $buffer_input * $swing / $latch_pull_down}]

    # Add the two buffers, the second driving the switch gate and the wire
    set second_input [expr {$oxide * (1.0 * 0.15 + 2.0 * 1.0) + $wire}]
    set switch_load [expr {$oxide * $switch_width * $switch_length + 2.0 * $wire}]
    set buffer_n [on_current switch_n_w1_l0p15 0.42 0.15 $vdd $corner $temperature]
    set buffer_p [on_current logic_p_lvt_w1_l1 2.0 1.0 $vdd $corner $temperature]
    set delay [expr {$delay + $second_input * $swing / $buffer_n + $switch_load * $swing / $buffer_p}]
    return $delay
}

# Look up a diode figure at one end of the range
proc riot::cco::diode {geometry corner temperature end} {
    return [riot::devices::figure $geometry $corner $temperature vgs_diode_$end]
}

# Work out the input branch voltages at one corner and one end of the range
proc riot::cco::headroom {sizes vdd corner temperature end current} {
    set mirror [geometry pmos_mirror [dict get $sizes mirror_width] [setting mirror_length]]
    set standard [geometry nref [dict get $sizes target_std] 1]
    set low_threshold [geometry nref_lvt [dict get $sizes target_lvt] 1]
    lassign [setting cut] cut_width cut_length
    set cut [geometry cut_p $cut_width $cut_length]

    set iin [expr {[diode $standard $corner $temperature $end] - [diode $low_threshold $corner $temperature $end]}]
    set vsg [diode $mirror $corner $temperature $end]
    set vth [riot::devices::figure $cut $corner $temperature vth]
    set kp [riot::devices::figure $cut $corner $temperature kp]
    set vcut [expr {$current / ($kp * $cut_width / $cut_length * ($vdd - $vth))}]
    set vds [expr {$vdd - $vcut - $vsg - $iin}]
    return [dict create iin $iin vsg $vsg vcut $vcut vds $vds]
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

# Estimate how late the threshold inverter's output crosses on a ramp
#
# The input ramps at I/C through V_M, so the output current grows as
# gm * slope * t and has to move the next stage's gate and wire by half the
# supply: t = sqrt(C_stage * VDD / (gm * slope)). The lateness falls as
# 1/sqrt(I), so it bends the response but is no constant delay.
proc riot::cco::ramp_delay {sizes vdd corner temperature current capacitance} {
    lassign [dict get $sizes inverter] wn wp
    set vm [threshold_voltage $sizes $vdd $corner $temperature]
    set vtn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature vth]
    set vtp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature vth]
    set kn [riot::devices::figure inverter_n_w0p42_l0p35 $corner $temperature kp]
    set kp [riot::devices::figure inverter_p_w0p42_l0p35 $corner $temperature kp]
    set floor 0.05
    set gm [expr {$kn * $wn / 0.35 * max($vm - $vtn, $floor) + $kp * $wp / 0.35 * max($vdd - $vm - $vtp, $floor)}]
    set load [expr {[setting gate_oxide] * 0.35 * ($wn + $wp) + [setting stage_wire]}]
    set slope [expr {$current / $capacitance}]
    return [expr {sqrt($load * $vdd / ($gm * $slope))}]
}

# Predict the CCO frequency at one current
proc riot::cco::predict {sizes spec corner temperature current} {
    set vdd [dict get $spec vdd]
    set side [dict get $sizes timing_side]
    set capacitance [expr {[mim_density $corner $temperature] * $side * $side + [parasitic $sizes]}]
    set vm [threshold_voltage $sizes $vdd $corner $temperature]
    set delay [loop_delay $sizes $vdd $corner $temperature]
    set late [ramp_delay $sizes $vdd $corner $temperature $current $capacitance]
    set early [expr {[series_resistance $sizes $vdd $corner $temperature] * $capacitance}]
    return [expr {1.0 / (2.0 * $capacitance * $vm / $current + 2.0 * ($delay + $late - $early))}]
}

# Add the gates and switch drains that load each timing node
proc riot::cco::parasitic {sizes} {
    lassign [dict get $sizes inverter] wn wp
    set gates [expr {[setting gate_oxide] * 0.35 * ($wn + $wp)}]
    return [expr {$gates + [setting timing_load]}]
}

# Size the CCO from the spec
proc riot::cco::size {spec} {
    set vdd [dict get $spec vdd]
    lassign [dict get $spec input_current] low high
    if {abs($low - 200e-9) > 1e-12 || abs($high - 5e-6) > 1e-12} {
        return -code error -errorcode {RIOT SPEC input_current} \
            "input_current: the device table holds the diode figures at 200 nA and 5 uA only; recharacterise for $low to $high A"
    }
    set sizes [dict create inverter {0.42 0.42} latch {0.42 0.84}]

    # Pick the mirror and the target pair from the headroom equation
    set chosen {}
    foreach width [setting mirror_widths] {
        set best {}
        foreach standard [setting target_std] {
            foreach low_threshold [setting target_lvt] {
                set trial [dict replace $sizes mirror_width $width target_std $standard target_lvt $low_threshold]
                set margin [headroom_margin [headroom_table $trial $spec]]
                if {$margin >= [setting margin] && ($best eq "" || $margin > [lindex $best 0])} {
                    set best [list $margin $trial]
                }
            }
        }
        if {$best ne ""} {
            set chosen [lindex $best 1]
            break
        }
    }
    if {$chosen eq ""} {
        return -code error -errorcode {RIOT SPEC vdd} \
            "vdd: the input branch has no headroom at $vdd V with any mirror up to [lindex [setting mirror_widths] end] um wide"
    }
    set sizes $chosen

    # Widen the threshold inverters and latch until the loop delay fits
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

    # Pick the series native that best straightens the predicted sweep
    dict set sizes compensation [compensation $sizes $spec]
    return $sizes
}

# Return the worst predicted linearity over the corners and temperatures
proc riot::cco::predicted_linearity {sizes spec} {
    lassign [dict get $spec input_current] low high
    set worst 0.0
    foreach corner [dict get $spec corners] {
        foreach temperature [dict get $spec temperatures] {
            set points {}
            foreach current [riot::measure::grid $low $high] {
                lappend points [list $current [predict $sizes $spec $corner $temperature $current]]
            }
            set worst [expr {max($worst, [riot::measure::linearity $points])}]
        }
    }
    return $worst
}

# Return the on-resistance of the series native at the threshold crossing
#
# Its gate is at VDD and its source near V_M when the stage trips, so it
# conducts in its linear region with an overdrive of VDD - V_M - Vt.
proc riot::cco::series_resistance {sizes vdd corner temperature} {
    set width [dict get $sizes compensation]
    if {$width == 0} {
        return 0.0
    }
    set vm [threshold_voltage $sizes $vdd $corner $temperature]
    set vth [riot::devices::figure native_w2_l0p9 $corner $temperature vth]
    set kp [riot::devices::figure native_w2_l0p9 $corner $temperature kp]
    set overdrive [expr {max($vdd - $vm - $vth, 0.1)}]
    return [expr {1.0 / ($kp * $width / [setting series_length] * $overdrive)}]
}

# Choose the series native between switch and capacitor
#
# The threshold stage sees the capacitor voltage plus I R, so it trips
# R C earlier at every current, which cancels that much of the loop delay.
proc riot::cco::compensation {sizes spec} {
    set best {}
    foreach width [setting series_widths] {
        set figure [predicted_linearity [dict replace $sizes compensation $width] $spec]
        if {$best eq "" || $figure < [lindex $best 1] - 1e-9} {
            set best [list $width $figure]
        }
    }
    return [lindex $best 0]
}

# Build the CCO device list from its sizes
proc riot::cco::devices {sizes} {
    set devices {}
    set finger [setting mirror_finger]
    set length [setting mirror_length]
    set main [expr {int([dict get $sizes mirror_width] / $finger)}]
    set replica [expr {max(1, $main / 2)}]
    set share [expr {double($replica) / $main}]
    lassign [setting native] native_width native_length
    lassign [setting cut] cut_width cut_length
    set standard [expr {[dict get $sizes target_std] * $share}]
    set low_threshold [expr {[dict get $sizes target_lvt] * $share}]
    lassign [dict get $sizes inverter] wn wp
    lassign [dict get $sizes latch] wln wlp
    set side [dict get $sizes timing_side]

    # Sense each capacitor through its series native, where there is one
    set series [dict get $sizes compensation]
    lassign [expr {$series > 0 ? {X1 X2} : {C1 C2}}] sense1 sense2

    # Enable inverter
    riot::netlist::transistor devices ENN nfet ENB EN VSS VSS 1 0.15 enable
    riot::netlist::transistor devices ENP pfet_lvt ENB EN VDD VDD 2 1 enable

    # Input branch with native cascode and power-down clamp
    riot::netlist::transistor devices K0 pfet_lvt S0 ENB VDD VDD $cut_width $cut_length input
    riot::netlist::fingers devices D0 pfet_lvt $main PG PG S0 VDD $finger $length input
    riot::netlist::transistor devices C0 native PG VCG IIN VSS $native_width $native_length input
    riot::netlist::transistor devices CL nfet IIN ENB VSS VSS 1 1 input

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
    riot::netlist::transistor devices S1 pfet_lvt $sense1 Q2 M VDD 2 1 switches
    riot::netlist::transistor devices S2 pfet_lvt $sense2 QB2 M VDD 2 1 switches
    riot::netlist::transistor devices X1 nfet C1 DIS1 VSS VSS 0.42 0.5 switches
    riot::netlist::transistor devices X2 nfet C2 DIS2 VSS VSS 0.42 0.5 switches
    if {$series > 0} {
        riot::netlist::transistor devices TR1 native X1 VDD C1 VSS $series [setting series_length] timing
        riot::netlist::transistor devices TR2 native X2 VDD C2 VSS $series [setting series_length] timing
    }
    riot::netlist::capacitor devices CT1 C1 VSS $side $side timing
    riot::netlist::capacitor devices CT2 C2 VSS $side $side timing

    # Threshold inverters, each followed by two gain stages that sharpen the slow ramp
    riot::netlist::transistor devices I1N nfet_lvt T1 $sense1 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices I1P pfet_lvt T1 $sense1 VDD VDD $wp 0.35 threshold
    riot::netlist::transistor devices J1N nfet_lvt U1 T1 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices J1P pfet_lvt U1 T1 VDD VDD $wp 0.35 threshold
    riot::netlist::transistor devices H1N nfet_lvt V1 U1 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices H1P pfet_lvt V1 U1 VDD VDD $wp 0.35 threshold
    riot::netlist::transistor devices I2N nfet_lvt T2 $sense2 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices I2P pfet_lvt T2 $sense2 VDD VDD $wp 0.35 threshold
    riot::netlist::transistor devices J2N nfet_lvt U2 T2 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices J2P pfet_lvt U2 T2 VDD VDD $wp 0.35 threshold
    riot::netlist::transistor devices H2N nfet_lvt V2 U2 VSS VSS $wn 0.35 threshold
    riot::netlist::transistor devices H2P pfet_lvt V2 U2 VDD VDD $wp 0.35 threshold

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

    # Buffer both latch outputs, so the latch drives only its neighbour gates.
    # The first buffers switch high, near 0.7 V: a charge switch then turns
    # off only after the latch has regenerated, and at the latch's midpoint
    # both switches are on, so no capacitor is left parked at its threshold.
    riot::netlist::transistor devices E1N nfet QB1 QB VSS VSS 0.42 1 buffer
    riot::netlist::transistor devices E1P pfet_lvt QB1 QB VDD VDD 1 1 buffer
    riot::netlist::transistor devices F1N nfet QB2 QB1 VSS VSS 1 0.15 buffer
    riot::netlist::transistor devices F1P pfet_lvt QB2 QB1 VDD VDD 2 1 buffer
    riot::netlist::transistor devices E2N nfet Q1 Q VSS VSS 0.42 1 buffer
    riot::netlist::transistor devices E2P pfet_lvt Q1 Q VDD VDD 1 1 buffer
    riot::netlist::transistor devices F2N nfet Q2 Q1 VSS VSS 1 0.15 buffer
    riot::netlist::transistor devices F2P pfet_lvt Q2 Q1 VDD VDD 2 1 buffer

    # Discharge drive, both on while EN is low
    riot::netlist::transistor devices G1P pfet_lvt DIS1 QB2 VDD VDD 1 1 discharge
    riot::netlist::transistor devices G1Q pfet_lvt DIS1 EN VDD VDD 1 1 discharge
    riot::netlist::transistor devices G1N nfet DIS1 QB2 G1 VSS 1 0.15 discharge
    riot::netlist::transistor devices G1M nfet G1 EN VSS VSS 1 0.15 discharge
    riot::netlist::transistor devices G2P pfet_lvt DIS2 Q2 VDD VDD 1 1 discharge
    riot::netlist::transistor devices G2Q pfet_lvt DIS2 EN VDD VDD 1 1 discharge
    riot::netlist::transistor devices G2N nfet DIS2 Q2 G2 VSS 1 0.15 discharge
    riot::netlist::transistor devices G2M nfet G2 EN VSS VSS 1 0.15 discharge

    # Output inverter
    riot::netlist::transistor devices ON nfet OUT QB2 VSS VSS 1 0.15 output
    riot::netlist::transistor devices OP pfet_lvt OUT QB2 VDD VDD 2 1 output
    return $devices
}
