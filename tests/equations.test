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

# Set up the default spec and the sizes that the sizer picks for it
set equations_test::spec [riot::spec::load [file join $equations_test::root specs sky130_1v2.tcl]]
set equations_test::sizes {
    inverter {0.42 0.42} latch {0.42 0.84} mirror_width 96 target_std 4 target_lvt 24 timing_side 21.5 compensation 0
}

# Work out the square-law switching threshold by hand
proc equations_test::hand_threshold {wn wp vdd corner temperature} {
    set vtn [figure inverter_n_w0p42_l0p35 $corner $temperature vth]
    set vtp [figure inverter_p_w0p42_l0p35 $corner $temperature vth]
    set kn [figure inverter_n_w0p42_l0p35 $corner $temperature kp]
    set kp [figure inverter_p_w0p42_l0p35 $corner $temperature kp]

    # Equate the saturation currents: kn wn (V - vtn)^2 = kp wp (vdd - V - vtp)^2
    set root [expr {sqrt(($kp * $wp) / ($kn * $wn))}]
    return [expr {($vtn + $root * ($vdd - $vtp)) / (1.0 + $root)}]
}

# Work out the loop delay by hand for inverter {0.42 0.42} and latch {0.42 0.84}
proc equations_test::hand_delay {corner temperature} {
    set oxide 8.4e-15
    set wire 20e-15

    # Drive with saturation currents at full gate drive
    set vtn [figure inverter_n_w0p42_l0p35 $corner $temperature vth]
    set kn [figure inverter_n_w0p42_l0p35 $corner $temperature kp]
    set vtp [figure latch_p_w0p84_l0p35 $corner $temperature vth]
    set kp [figure latch_p_w0p84_l0p35 $corner $temperature kp]
    set pullDown [expr {0.5 * $kn * (0.42 / 0.35) * (1.2 - $vtn) ** 2}]
    set pullUp [expr {0.5 * $kp * (0.84 / 0.35) * (1.2 - $vtp) ** 2}]
    set vbn [figure switch_n_w1_l0p15 $corner $temperature vth]
    set kbn [figure switch_n_w1_l0p15 $corner $temperature kp]
    set vbp [figure logic_p_lvt_w1_l1 $corner $temperature vth]
    set kbp [figure logic_p_lvt_w1_l1 $corner $temperature kp]
    set bufferDown [expr {0.5 * $kbn * (0.42 / 0.15) * (1.2 - $vbn) ** 2}]
    set bufferUp [expr {0.5 * $kbp * (2.0 / 1.0) * (1.2 - $vbp) ** 2}]

    # Load a gain stage with the next one, the last with a latch pair
    set stageLoad [expr {$oxide * 0.35 * (0.42 + 0.42) + $wire}]
    set latchInput [expr {$oxide * 0.35 * (0.42 + 0.84) + $wire}]
    set first [expr {$stageLoad * 0.6 / $pullDown + $latchInput * 0.6 / $pullDown}]

    # Load the latch with the small first buffer, the buffers with the 2/1 switch
    set bufferInput [expr {$oxide * (0.42 * 0.15 + 0.42 * 1.0) + $wire}]
    set latch [expr {$bufferInput * 0.6 / $pullUp + $bufferInput * 0.6 / (0.5 * $pullDown)}]
    set secondInput [expr {$oxide * (1.0 * 0.15 + 2.0 * 1.0) + $wire}]
    set switchLoad [expr {$oxide * 2.0 * 1.0 + 2.0 * $wire}]
    set buffers [expr {$secondInput * 0.6 / $bufferDown + $switchLoad * 0.6 / $bufferUp}]
    return [expr {$first + $latch + $buffers}]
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

test equations-threshold-tt {V_M of the 0.42/0.42 inverter at tt and 27 C is the square-law value} -body {
    set vm [riot::cco::threshold_voltage $equations_test::sizes 1.2 tt 27]
    list [equations_test::near $vm [equations_test::hand_threshold 0.42 0.42 1.2 tt 27] 1e-9] \
        [equations_test::near $vm 0.6166 0.01]
} -result {ok ok}

test equations-threshold-wide-p {a PMOS three times wider raises V_M by the square-law amount} -body {
    set sizes [dict replace $equations_test::sizes inverter {0.42 1.26}]
    set vm [riot::cco::threshold_voltage $sizes 1.2 tt 27]
    list [equations_test::near $vm [equations_test::hand_threshold 0.42 1.26 1.2 tt 27] 1e-9] \
        [expr {$vm > [riot::cco::threshold_voltage $equations_test::sizes 1.2 tt 27]}]
} -result {ok 1}

test equations-mim-density {MIM density is the 22 x 22 um capacitance over its area} -body {
    set density [riot::cco::mim_density tt 27]
    list [equations_test::near $density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / (22.0 * 22.0)}] 1e-9] \
        [equations_test::near $density 2.027e-15 0.01]
} -result {ok ok}

test equations-timing-side {timing side is sqrt(C / density) rounded up to 0.5 um, with C = Imax / (2 V_M f)} -body {
    set side [riot::cco::timing_side $equations_test::sizes $equations_test::spec]
    set vm [equations_test::hand_threshold 0.42 0.42 1.2 tt 27]
    set frequency [expr {25.0 * 1.4 * sqrt(2.4) * 80e3}]
    set capacitance [expr {5e-6 / (2.0 * $vm * $frequency)}]
    set exact [expr {sqrt($capacitance / ([equations_test::figure mim_w22_l22 tt 27 cap] / 484.0))}]
    list [equations_test::near $capacitance 0.9347e-12 0.01] [format %.2f $exact] $side \
        [expr {$side >= $exact && $side < $exact + 0.5 && fmod($side, 0.5) == 0.0}]
} -result {ok 21.47 21.5 1}

test equations-loop-delay-ss {loop delay at ss and -40 C is the sum of the gain, latch and buffer stage delays} -body {
    set delay [riot::cco::loop_delay $equations_test::sizes 1.2 ss -40]
    list [equations_test::near $delay [equations_test::hand_delay ss -40] 1e-9] \
        [equations_test::near $delay 4.1063e-9 0.01]
} -result {ok ok}

test equations-headroom-ss-5u {headroom at ss, -40 C and 5 uA: V(IIN) = Vgs(std) - Vgs(lvt), Vds = VDD - Vcut - Vsg - V(IIN)} -body {
    set row [riot::cco::headroom $equations_test::sizes 1.2 ss -40 5u 5e-6]
    set iin [expr {[equations_test::figure nref_w4_l1 ss -40 vgs_diode_5u] - [equations_test::figure nref_lvt_w24_l1 ss -40 vgs_diode_5u]}]
    set vsg [equations_test::figure pmos_mirror_w96_l8 ss -40 vgs_diode_5u]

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
        [equations_test::near [dict get $row vds] 0.2206 0.01]
} -result {ok ok ok ok ok ok}

test equations-headroom-ss-200n {headroom at ss, -40 C and 200 nA takes the 200 nA diode figures} -body {
    set row [riot::cco::headroom $equations_test::sizes 1.2 ss -40 200n 200e-9]
    set iin [expr {[equations_test::figure nref_w4_l1 ss -40 vgs_diode_200n] - [equations_test::figure nref_lvt_w24_l1 ss -40 vgs_diode_200n]}]
    set vsg [equations_test::figure pmos_mirror_w96_l8 ss -40 vgs_diode_200n]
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

test equations-ramp-tt {ramp lateness at tt and 27 C is sqrt(C_stage VDD / (gm I / C))} -body {
    set vm [equations_test::hand_threshold 0.42 0.42 1.2 tt 27]
    set gmn [expr {[equations_test::figure inverter_n_w0p42_l0p35 tt 27 kp] * 0.42 / 0.35 * ($vm - [equations_test::figure inverter_n_w0p42_l0p35 tt 27 vth])}]
    set gmp [expr {[equations_test::figure inverter_p_w0p42_l0p35 tt 27 kp] * 0.42 / 0.35 * (1.2 - $vm - [equations_test::figure inverter_p_w0p42_l0p35 tt 27 vth])}]
    set stage [expr {8.4e-15 * 0.35 * 0.84 + 5e-15}]
    set expected [expr {sqrt($stage * 1.2 / (($gmn + $gmp) * 5e-6 / 1e-12))}]
    set late [riot::cco::ramp_delay $equations_test::sizes 1.2 tt 27 5e-6 1e-12]
    set slower [riot::cco::ramp_delay $equations_test::sizes 1.2 tt 27 [expr {5e-6 / 4.0}] 1e-12]
    list [equations_test::near $late $expected 1e-9] [equations_test::near [expr {$slower / $late}] 2.0 1e-9]
} -result {ok ok}

test equations-predict-tt {predicted frequency at tt and 27 C is 1 / (2 C V_M / I + 2 (Td + ramp lateness))} -body {
    set density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / 484.0}]

    # Add one inverter's gates and the timing node's wiring to the MIM capacitor
    set capacitance [expr {$density * 21.5 * 21.5 + 8.4e-15 * 0.35 * (0.42 + 0.42) + 70e-15}]
    set vm [equations_test::hand_threshold 0.42 0.42 1.2 tt 27]
    set delay [equations_test::hand_delay tt 27]
    set results {}
    foreach current {200e-9 1e-6 5e-6} {
        set late [riot::cco::ramp_delay $equations_test::sizes 1.2 tt 27 $current $capacitance]
        set frequency [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 $current]
        lappend results [equations_test::near $frequency [expr {1.0 / (2.0 * $capacitance * $vm / $current + 2.0 * ($delay + $late))}] 1e-9]
    }
    lappend results [equations_test::near [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 1e-6] 780.4e3 0.01]
} -result {ok ok ok ok}

test equations-series-tt {series native at tt and 27 C is 1 / (kp W/L (VDD - V_M - Vt))} -body {
    set sizes [dict replace $equations_test::sizes compensation 1.5]
    set vm [equations_test::hand_threshold 0.42 0.42 1.2 tt 27]
    set kp [equations_test::figure native_w2_l0p9 tt 27 kp]
    set vth [equations_test::figure native_w2_l0p9 tt 27 vth]
    set expected [expr {1.0 / ($kp * 1.5 / 0.9 * (1.2 - $vm - $vth))}]
    list [equations_test::near [riot::cco::series_resistance $sizes 1.2 tt 27] $expected 1e-9] \
        [riot::cco::series_resistance $equations_test::sizes 1.2 tt 27]
} -result {ok 0.0}

test equations-predict-compensated {the series native makes the stage trip R C earlier} -body {
    set sizes [dict replace $equations_test::sizes compensation 1.5]
    set density [expr {[equations_test::figure mim_w22_l22 tt 27 cap] / 484.0}]
    set capacitance [expr {$density * 21.5 * 21.5 + 8.4e-15 * 0.35 * (0.42 + 0.42) + 70e-15}]
    set plain [riot::cco::predict $equations_test::sizes $equations_test::spec tt 27 5e-6]
    set early [expr {[riot::cco::series_resistance $sizes 1.2 tt 27] * $capacitance}]
    set expected [expr {1.0 / (1.0 / $plain - 2.0 * $early)}]
    equations_test::near [riot::cco::predict $sizes $equations_test::spec tt 27 5e-6] $expected 1e-9
} -result ok

::tcltest::cleanupTests
