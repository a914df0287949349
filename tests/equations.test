# Design equation tests
package require tcltest
namespace import ::tcltest::test

namespace eval equations_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $equations_test::root lib riot sizer.tcl]
riot::devices::load $equations_test::root
puts "equations.test: CCO design equations against hand calculations"

# Compare two numbers to a relative tolerance and say how far apart they are
proc equations_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}]% of $expected"
}

proc equations_test::figure {name corner temperature what} {
    return [riot::devices::figure $name $corner $temperature $what]
}

# Set up the default spec and a set of sizes near the sizer's choice
set equations_test::spec [riot::spec::load [file join $equations_test::root specs sky130_1v2.tcl]]
set equations_test::sizes {
    inverter {0.42 0.42} latch {0.42 0.84} threshold schmitt_w0p84 mirror_width 64 mirror_length 4
    switch_width 4 target_std 4 target_lvt 24 timing_side 21.5 compensation 0
}

# Return a square-law saturation current at full gate drive
proc equations_test::on {geometry width length vdd corner temperature} {
    set vth [figure $geometry $corner $temperature vth]
    set kp [figure $geometry $corner $temperature kp]
    return [expr {0.5 * $kp * $width / $length * max($vdd - $vth, 0.05) ** 2}]
}

# Work out the loop delay by hand for inverter {0.42 0.42}, latch {0.42 0.84} and a 4 um switch
proc equations_test::hand_delay {vdd corner temperature} {
    set oxide 8.4e-15
    set wire 20e-15
    set half [expr {0.5 * $vdd}]

    # Pull the Schmitt output down through two stacked 0.84/0.35 NMOS
    set stage [expr {$oxide * 0.35 * (0.42 + 0.42) + $wire}]
    set threshold [expr {$stage + $oxide * 0.35 * 0.42}]
    set stack [expr {0.5 * [on inverter_n_w0p42_l0p35 0.84 0.35 $vdd $corner $temperature]}]
    set delay [expr {$threshold * $half / $stack}]

    # Add the gain stages, the second into a latch pair
    set latchInput [expr {$oxide * 0.35 * (0.42 + 0.84) + $wire}]
    set delay [expr {$delay + $stage * $half / [on inverter_p_w0p42_l0p35 0.42 0.35 $vdd $corner $temperature]}]
    set delay [expr {$delay + $latchInput * $half / [on inverter_n_w0p42_l0p35 0.42 0.35 $vdd $corner $temperature]}]

    # Add the latch pull-up: its neighbour, the 2/0.15 and 4/1 driver, the discharge gate and the buffer
    set latchLoad [expr {$oxide * (0.35 * 1.26 + 2.0 * 0.15 + 4.0 + 1.0 + 0.15 + 0.42 + 1.0) + $wire}]
    set delay [expr {$delay + $latchLoad * $half / [on latch_p_w0p84_l0p35 0.84 0.35 $vdd $corner $temperature]}]

    # Add the driver pulling the 4/1 switch gate by the full supply
    set switchLoad [expr {$oxide * 4.0 + 2.0 * $wire}]
    set delay [expr {$delay + $switchLoad * $vdd / [on switch_n_w1_l0p15 2.0 0.15 $vdd $corner $temperature]}]

    # Add half the handover: the near output falls through two stacked 0.42 NMOS, the 4/1 PMOS lifts the old gate
    set nearFall [expr {$latchLoad * $half / (0.5 * [on inverter_n_w0p42_l0p35 0.42 0.35 $vdd $corner $temperature])}]
    set driverRise [expr {$switchLoad * $half / [on logic_p_lvt_w1_l1 4.0 1.0 $vdd $corner $temperature]}]
    return [expr {$delay + 0.5 * ($nearFall + $driverRise)}]
}

test equations-target-default {target frequency is R = 25 * 1.4 * sqrt(2.4) times the 80 kHz centre} -body {
    set frequency [riot::cco::target_frequency $equations_test::spec]
    set centre [expr {sqrt(40e3 * 160e3)}]
    set ratio [expr {(5e-6 / 200e-9) * 1.4 * sqrt(2.4)}]
    list [equations_test::near $frequency [expr {$ratio * $centre}] 1e-9] \
        [equations_test::near [expr {$frequency / 80e3}] 54.2 0.01] \
        [equations_test::near $frequency 4.3e6 0.01]
} -result {ok ok ok}

test equations-target-other {target frequency follows the current ratio and the clock centre} -body {
    set spec [dict replace $equations_test::spec input_current {100e-9 1e-6} clock {50e3 200e3}]
    set frequency [riot::cco::target_frequency $spec]
    list [equations_test::near $frequency [expr {10.0 * 1.4 * sqrt(2.4) * 100e3}] 1e-9] \
        [equations_test::near $frequency 2.1685e6 0.01]
} -result {ok ok}

test equations-threshold-table {the trip point at 1.2 V is the table's trip_1v2} -body {
    set trip [riot::cco::threshold_voltage $equations_test::sizes 1.2 tt 27]
    list [equations_test::near $trip [equations_test::figure schmitt_w0p84 tt 27 trip_1v2] 1e-9] \
        [equations_test::near $trip 0.7911 0.01]
} -result {ok ok}

test equations-threshold-between {the trip point at 1.15 V lies halfway between the 1.1 V and 1.2 V figures} -body {
    set low [equations_test::figure schmitt_w0p84 ss -40 trip_1v1]
    set high [equations_test::figure schmitt_w0p84 ss -40 trip_1v2]
    equations_test::near [riot::cco::threshold_voltage $equations_test::sizes 1.15 ss -40] [expr {0.5 * ($low + $high)}] 1e-9
} -result ok

test equations-threshold-outside {a supply past the characterised trip points is refused, naming vdd} -body {
    list [catch {riot::cco::threshold_voltage $equations_test::sizes 1.31 tt 27} message options] \
        [dict get $options -errorcode] [string match "vdd:*1.1 to 1.3 V*" $message]
} -result {1 {RIOT SPEC vdd} 1}

test equations-mim-density {MIM density is the 22 x 22 um capacitance over its area} -body {
    set density [riot::cco::mim_density tt 27]
    list [equations_test::near $density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / (22.0 * 22.0)}] 1e-9] \
        [equations_test::near $density 2.027e-15 0.01]
} -result {ok ok}

test equations-timing-side {timing side is sqrt(C / density) rounded up to 0.5 um, with C = Imax / (2 V+ f)} -body {
    set side [riot::cco::timing_side $equations_test::sizes $equations_test::spec]
    set vm [equations_test::figure schmitt_w0p84 tt 27 trip_1v2]
    set frequency [expr {25.0 * 1.4 * sqrt(2.4) * 80e3}]
    set capacitance [expr {5e-6 / (2.0 * $vm * $frequency)}]
    set exact [expr {sqrt($capacitance / ([equations_test::figure mim_w22_l22 tt 27 cap] / 484.0))}]
    list [equations_test::near $capacitance 0.7285e-12 0.01] [format %.2f $exact] $side \
        [expr {$side >= $exact && $side < $exact + 0.5 && fmod($side, 0.5) == 0.0}]
} -result {ok 18.96 19.0 1}

test equations-loop-delay-ss {loop delay at ss, -40 C and 1.1 V is the sum of the stage, latch and driver delays and half the handover} -body {
    set delay [riot::cco::loop_delay $equations_test::sizes 1.1 ss -40]
    list [equations_test::near $delay [equations_test::hand_delay 1.1 ss -40] 1e-9] \
        [equations_test::near $delay 7.4647e-9 0.01]
} -result {ok ok}

test equations-headroom-ss-5u {headroom at ss, -40 C and 5 uA: V(IIN) = Vgs(std) - Vgs(lvt), Vds = VDD - Vcut - Vsg - V(IIN)} -body {
    set row [riot::cco::headroom $equations_test::sizes 1.2 ss -40 5u 5e-6]
    set iin [expr {[equations_test::figure nref_w4_l1 ss -40 vgs_diode_5u] - [equations_test::figure nref_lvt_w24_l1 ss -40 vgs_diode_5u]}]
    set vsg [equations_test::figure pmos_mirror_w64_l4 ss -40 vgs_diode_5u]

    # Treat the 16/1 cut as a resistor at full gate drive
    set kp [equations_test::figure cut_p_w16_l1 ss -40 kp]
    set vth [equations_test::figure cut_p_w16_l1 ss -40 vth]
    set vcut [expr {5e-6 / ($kp * 16.0 * (1.2 - $vth))}]
    set vds [expr {1.2 - $vcut - $vsg - $iin}]
    list [equations_test::near [dict get $row iin] $iin 1e-9] \
        [equations_test::near [dict get $row vsg] $vsg 1e-9] \
        [equations_test::near [dict get $row vcut] $vcut 1e-9] \
        [equations_test::near [dict get $row vds] $vds 1e-9] \
        [equations_test::near [dict get $row iin] 0.1916 0.01] \
        [equations_test::near [dict get $row vds] 0.2509 0.01]
} -result {ok ok ok ok ok ok}

test equations-headroom-ss-200n {headroom at ss, -40 C and 200 nA takes the 200 nA diode figures} -body {
    set row [riot::cco::headroom $equations_test::sizes 1.2 ss -40 200n 200e-9]
    set iin [expr {[equations_test::figure nref_w4_l1 ss -40 vgs_diode_200n] - [equations_test::figure nref_lvt_w24_l1 ss -40 vgs_diode_200n]}]
    set vsg [equations_test::figure pmos_mirror_w64_l4 ss -40 vgs_diode_200n]
    set vcut [expr {200e-9 / ([equations_test::figure cut_p_w16_l1 ss -40 kp] * 16.0 * (1.2 - [equations_test::figure cut_p_w16_l1 ss -40 vth]))}]
    list [equations_test::near [dict get $row iin] $iin 1e-9] \
        [equations_test::near [dict get $row vds] [expr {1.2 - $vcut - $vsg - $iin}] 1e-9]
} -result {ok ok}

# Build headroom rows whose least margin comes from each rule in turn
set equations_test::rows {
    centre    {iin 0.30 vsg 0.6 vcut 0.01 vds 0.40}
    iin_low   {iin 0.20 vsg 0.6 vcut 0.01 vds 0.50}
    iin_high  {iin 0.58 vsg 0.3 vcut 0.01 vds 0.40}
    cascode   {iin 0.30 vsg 0.7 vcut 0.01 vds 0.16}
    short     {iin 0.10 vsg 0.6 vcut 0.01 vds 0.40}
}

# Check the least margin in both orders of each pair
foreach {name expected} {iin_low 0.05 iin_high 0.02 cascode 0.01 short -0.05} {
    test equations-margin-$name "headroom margin picks $expected from the $name row in either order" -body {
        set centre [dict get $equations_test::rows centre]
        set other [dict get $equations_test::rows $name]
        list [format %.6f [riot::cco::headroom_margin [list $centre $other]]] \
            [format %.6f [riot::cco::headroom_margin [list $other $centre]]]
    } -result [list [format %.6f $expected] [format %.6f $expected]]
}

test equations-margin-centre {a row alone gives its own least margin, 0.15 V from the low V(IIN) limit} -body {
    format %.6f [riot::cco::headroom_margin [list [dict get $equations_test::rows centre]]]
} -result 0.150000

# Work out the mirror's copy gain by hand at one point
proc equations_test::hand_gain {vdd corner temperature current} {
    set share [expr {log($current / 200e-9) / log(25.0)}]
    foreach {name geometry figure} {vsg0 pmos_mirror_w64_l4 vgs_diode early pmos_mirror_w64_l4 early vsgs switch_p_lvt_w4_l1 vgs_diode} {
        set low [figure $geometry $corner $temperature ${figure}_200n]
        set high [figure $geometry $corner $temperature ${figure}_5u]
        set $name [expr {$low + ($high - $low) * $share}]
    }

    # Put the output node at the switch's gate voltage or the trip point, the higher
    set trip [riot::cco::threshold_voltage $equations_test::sizes $vdd $corner $temperature]
    set node [expr {max($vsgs, $trip)}]
    set vcut [expr {$current / ([figure cut_p_w16_l1 $corner $temperature kp] * 16.0 * ($vdd - [figure cut_p_w16_l1 $corner $temperature vth]))}]
    set vsd3 [expr {$vdd - $vcut - $node}]
    return [expr {(1.0 + $vsd3 / $early) / (1.0 + $vsg0 / $early)}]
}

test equations-mirror-gain {the copy gain is (1 + Vsd(copy) / VA) / (1 + Vsd(diode) / VA) at both range ends and mid-range} -body {
    set results {}
    foreach {vdd corner temperature current} {1.1 sf -40 5e-6 1.3 sf -40 200e-9 1.2 tt 27 1e-6} {
        lappend results [equations_test::near [riot::cco::mirror_gain $equations_test::sizes $vdd $corner $temperature $current] \
            [equations_test::hand_gain $vdd $corner $temperature $current] 1e-9]
    }
    lappend results [equations_test::near [riot::cco::mirror_gain $equations_test::sizes 1.1 sf -40 5e-6] 0.96116 0.001]
} -result {ok ok ok ok}

test equations-mirror-sigma {the copy's sigma is sqrt(2) sigma_vth ln(25) / (Vsg(5 uA) - Vsg(200 nA)) at tt 27 C} -body {
    set sigma [equations_test::figure pmos_mirror_w64_l4 tt 27 sigma_vth]
    set span [expr {[equations_test::figure pmos_mirror_w64_l4 tt 27 vgs_diode_5u] - [equations_test::figure pmos_mirror_w64_l4 tt 27 vgs_diode_200n]}]
    set value [riot::cco::mirror_sigma $equations_test::sizes]
    list [equations_test::near $value [expr {sqrt(2.0) * $sigma * log(25.0) / $span}] 1e-9] [equations_test::near $value 0.0143 0.02]
} -result {ok ok}

test equations-output-margin {the output margin is VDD - Vcut - node - (Vsg - Vt) - 0.1 V at 5 uA} -body {
    set mirror pmos_mirror_w64_l4
    set overdrive [expr {max([equations_test::figure $mirror sf -40 vgs_diode_5u] - [equations_test::figure $mirror sf -40 vth], 0.0)}]
    set node [expr {max([equations_test::figure switch_p_lvt_w4_l1 sf -40 vgs_diode_5u], [equations_test::figure schmitt_w0p84 sf -40 trip_1v1])}]
    set vcut [expr {5e-6 / ([equations_test::figure cut_p_w16_l1 sf -40 kp] * 16.0 * (1.1 - [equations_test::figure cut_p_w16_l1 sf -40 vth]))}]
    equations_test::near [riot::cco::output_margin $equations_test::sizes 1.1 sf -40] [expr {1.1 - $vcut - $node - $overdrive - 0.1}] 1e-9
} -result ok

test equations-switch-narrowest {the sizer takes the narrowest switch whose margin is not negative, and a 2 um one fails at 1.1 V} -body {
    set trial [dict replace $equations_test::sizes switch_width 2]
    set narrow [riot::cco::output_margin $trial 1.1 sf -40]
    lassign [riot::cco::switch_width $equations_test::sizes $equations_test::spec] width margin
    list [expr {$narrow < 0.0}] $width [expr {$margin >= 0.0}]
} -result {1 4 1}

test equations-mirror-order {mirror candidates run by gate area, the longer first at equal area} -body {
    lrange [riot::cco::mirror_candidates] 0 3
} -result {{32 2 16} {64 4 16} {64 2 32} {128 8 16}}

test equations-drift-linearity {the drift figure is the linearity of I times the copy gain, worst over supply, corner and temperature} -body {
    set spec [dict replace $equations_test::spec corners {sf} temperatures {-40}]
    set worst 0.0
    foreach vdd {1.1 1.2 1.3} {
        set points {}
        foreach current [riot::measure::grid 200e-9 5e-6] {
            lappend points [list $current [expr {$current * [equations_test::hand_gain $vdd sf -40 $current]}]]
        }
        set worst [expr {max($worst, [riot::measure::linearity $points])}]
    }
    equations_test::near [riot::cco::drift_linearity $equations_test::sizes $spec] $worst 1e-9
} -result ok

# Work out the ramp lateness of the Schmitt stage by hand
proc equations_test::hand_late {vdd corner temperature current capacitance} {
    set trip [riot::cco::threshold_voltage $equations_test::sizes $vdd $corner $temperature]
    set gmn [expr {[figure inverter_n_w0p42_l0p35 $corner $temperature kp] * 0.42 / 0.35 * max($trip - [figure inverter_n_w0p42_l0p35 $corner $temperature vth], 0.05)}]
    set gmp [expr {[figure inverter_p_w0p42_l0p35 $corner $temperature kp] * 0.84 / 0.35 * max($vdd - $trip - [figure inverter_p_w0p42_l0p35 $corner $temperature vth], 0.05)}]
    set load [expr {8.4e-15 * 0.35 * (0.42 + 0.42 + 0.42) + 20e-15}]
    return [expr {sqrt($load * $vdd / (($gmn + $gmp) * $current / $capacitance))}]
}

test equations-ramp-tt {ramp lateness at tt and 27 C is sqrt(C_load VDD / (gm I / C)) and halves for 4 times the current} -body {
    set late [riot::cco::ramp_delay $equations_test::sizes 1.2 tt 27 5e-6 1e-12]
    set slower [riot::cco::ramp_delay $equations_test::sizes 1.2 tt 27 [expr {5e-6 / 4.0}] 1e-12]
    list [equations_test::near $late [equations_test::hand_late 1.2 tt 27 5e-6 1e-12] 1e-9] \
        [equations_test::near [expr {$slower / $late}] 2.0 1e-9] [equations_test::near $late 8.8612e-9 0.01]
} -result {ok ok ok}

test equations-predict-tt {predicted frequency at tt and 27 C is 1 / (2 C V+ / (g I) + 2 (Td + lateness))} -body {
    set density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / 484.0}]

    # Add the stage's gates and the timing node's wiring to the MIM capacitor
    set capacitance [expr {$density * 21.5 * 21.5 + 8.4e-15 * 0.35 * (0.84 + 0.84 + 0.84) + 70e-15}]
    set trip [equations_test::figure schmitt_w0p84 tt 27 trip_1v2]
    set delay [equations_test::hand_delay 1.2 tt 27]
    set results {}
    foreach current {200e-9 1e-6 5e-6} {
        set late [equations_test::hand_late 1.2 tt 27 $current $capacitance]
        set charge [expr {$current * [equations_test::hand_gain 1.2 tt 27 $current]}]
        set frequency [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 $current]
        lappend results [equations_test::near $frequency [expr {1.0 / (2.0 * $capacitance * $trip / $charge + 2.0 * ($delay + $late))}] 1e-9]
    }
    lappend results [equations_test::near [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 1e-6] 602.56e3 0.01]
} -result {ok ok ok ok}

test equations-predict-supply {a prediction at 1.1 V takes the 1.1 V trip point} -body {
    set low [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 1e-6 1.1]
    set nominal [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 1e-6]
    expr {$low > $nominal}
} -result 1

test equations-series-tt {series native at tt and 27 C is 1 / (kp W/L (VDD - V+ - Vt))} -body {
    set sizes [dict replace $equations_test::sizes compensation 1.5]
    set trip [equations_test::figure schmitt_w0p84 tt 27 trip_1v2]
    set kp [equations_test::figure native_w2_l0p9 tt 27 kp]
    set vth [equations_test::figure native_w2_l0p9 tt 27 vth]
    set expected [expr {1.0 / ($kp * 1.5 / 0.9 * max(1.2 - $trip - $vth, 0.1))}]
    list [equations_test::near [riot::cco::series_resistance $sizes 1.2 tt 27] $expected 1e-9] \
        [riot::cco::series_resistance $equations_test::sizes 1.2 tt 27]
} -result {ok 0.0}

test equations-predict-compensated {the series native makes the stage trip R C earlier} -body {
    set sizes [dict replace $equations_test::sizes compensation 1.5]
    set density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / 484.0}]
    set capacitance [expr {$density * 21.5 * 21.5 + 8.4e-15 * 0.35 * (0.84 + 0.84 + 0.84) + 70e-15}]
    set plain [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 5e-6]
    set early [expr {[riot::cco::series_resistance $sizes 1.2 tt 27] * $capacitance}]
    set expected [expr {1.0 / (1.0 / $plain - 2.0 * $early)}]
    equations_test::near [riot::cco::predict $sizes $equations_test::spec tt 27 5e-6] $expected 1e-9
} -result ok

test equations-linearity-corners {the series native is chosen on the linearity row's corners only, in the spec's order} -body {
    list [riot::cco::linearity_corners $equations_test::spec] \
        [riot::cco::linearity_corners [dict replace $equations_test::spec corners {sf ff tt}]]
} -result {{tt ss ff} {ff tt}}

test equations-compensation-least {the chosen series native gives the least predicted figure on those corners} -body {
    set sizes [dict replace $equations_test::sizes inverter {1.26 1.26} latch {1.26 2.52} timing_side 19.0]
    set judged [dict replace $equations_test::spec corners {tt ss ff}]
    set chosen [riot::cco::compensation $sizes $equations_test::spec]
    set least Inf
    foreach width {0 1 1.5 2 3 4} {
        set least [expr {min($least, [riot::cco::predicted_linearity [dict replace $sizes compensation $width] $judged])}]
    }
    equations_test::near [riot::cco::predicted_linearity [dict replace $sizes compensation $chosen] $judged] $least 1e-9
} -result ok

::tcltest::cleanupTests
