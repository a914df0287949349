# Ring clock equations and figures
package require tcltest
namespace import ::tcltest::test

namespace eval ring_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ring_test::root lib riot sizer.tcl]
::tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
riot::devices::load $ring_test::root
puts "ring.test: ring clock equations against hand calculations, clock bench figures"

proc ring_test::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100.0 * $tolerance}]% of $expected"
}

proc ring_test::figure {name corner temperature what} {
    return [riot::devices::figure $name $corner $temperature $what]
}

set ring_test::spec [riot::spec::load [file join $ring_test::root specs sky130_1v2.tcl]]
set ring_test::sizes [riot::ring::size $ring_test::spec]

# Work out one period by hand at a supply of the table
#
# C is the 22 um table capacitor scaled to the side, plus 10 fF of devices and
# 100 fF of wiring, and Q = C VDD / 2.
# Each edge is Q / I plus the ramp term I / (2 g s), where s is the other
# side's current over C.
proc ring_test::hand_frequency {corner temperature label vdd side {width 0.42} {passive ""}} {
    if {$passive eq ""} {
        set passive $corner
    }
    set capacitance [expr {[figure mim_w22_l22 $passive $temperature cap] * $side * $side / 484.0 + 10e-15 + 100e-15}]
    set charge [expr {$capacitance * $vdd / 2.0}]
    set scale [expr {$width / 0.42}]
    set down [expr {$scale * [figure starve_n_w0p42_l20 $corner $temperature id_on_$label]}]
    set up [expr {$scale * [figure starve_p_w0p42_l20 $corner $temperature id_on_$label]}]
    set g_down [expr {$scale * [figure starve_n_w0p42_l20 $corner $temperature g_on_$label]}]
    set g_up [expr {$scale * [figure starve_p_w0p42_l20 $corner $temperature g_on_$label]}]
    set falling [expr {$charge / $down + $down / (2.0 * $g_down * $up / $capacitance)}]
    if {$charge < $down * $down / (2.0 * $g_down * $up / $capacitance)} {
        set falling [expr {sqrt(2.0 * $charge / ($g_down * $up / $capacitance))}]
    }
    set rising [expr {$charge / $up + $up / (2.0 * $g_up * $down / $capacitance)}]
    if {$charge < $up * $up / (2.0 * $g_up * $down / $capacitance)} {
        set rising [expr {sqrt(2.0 * $charge / ($g_up * $down / $capacitance))}]
    }
    return [expr {1.0 / (5.0 * ($falling + $rising))}]
}

# Design equations
test ring-edge-current {a stage past its knee takes Q / I plus I / (2 g s)} -body {
    # 0.4 pC at 0.3 uA, 1 uA/V and 2 V/us: knee 0.0225 pC, 1.3333 us + 0.075 us
    ring_test::near [riot::ring::edge 0.4e-12 0.3e-6 1e-6 2e6] 1.40833e-6 1e-4
} -result ok

test ring-edge-ramp {a stage that never reaches its starving current follows its input ramp} -body {
    # 0.4 pC at 1.2 uA, 3.4 uA/V and 0.44 V/us: knee 0.481 pC, sqrt(0.8 pC / 1.496 uA/us)
    ring_test::near [riot::ring::edge 0.4e-12 1.2e-6 3.4e-6 0.44e6] 7.3127e-7 1e-4
} -result ok

test ring-edge-knee {both forms of the edge meet at the knee, at I / (g s)} -body {
    set knee [expr {1e-6 * 1e-6 / (2.0 * 2e-6 * 1e6)}]
    list [ring_test::near [riot::ring::edge [expr {$knee * 1.000001}] 1e-6 2e-6 1e6] 0.5e-6 1e-5] \
        [ring_test::near [riot::ring::edge [expr {$knee * 0.999999}] 1e-6 2e-6 1e6] 0.5e-6 1e-5]
} -result {ok ok}

test ring-predict-tt {the tt, 27 C prediction matches the hand calculation} -body {
    set side [dict get $ring_test::sizes load_side]
    ring_test::near [riot::ring::predict $ring_test::sizes tt 27 1.2] [ring_test::hand_frequency tt 27 1v2 1.2 $side] 1e-9
} -result ok

test ring-predict-corners {the ss, -40 C and ff, -40 C predictions match the hand calculation} -body {
    set side [dict get $ring_test::sizes load_side]
    list [ring_test::near [riot::ring::predict $ring_test::sizes ss -40 1.2] [ring_test::hand_frequency ss -40 1v2 1.2 $side] 1e-9] \
        [ring_test::near [riot::ring::predict $ring_test::sizes ff -40 1.2] [ring_test::hand_frequency ff -40 1v2 1.2 $side] 1e-9]
} -result {ok ok}

test ring-predict-supply {1.1 and 1.3 V take their own figures and charge} -body {
    set side [dict get $ring_test::sizes load_side]
    list [ring_test::near [riot::ring::predict $ring_test::sizes tt 27 1.1] [ring_test::hand_frequency tt 27 1v1 1.1 $side] 1e-9] \
        [ring_test::near [riot::ring::predict $ring_test::sizes sf 125 1.3] [ring_test::hand_frequency sf 125 1v3 1.3 $side] 1e-9]
} -result {ok ok}

test ring-predict-between {1.15 V lies between the 1.1 and 1.2 V predictions} -body {
    set low [riot::ring::predict $ring_test::sizes tt 27 1.1]
    set middle [riot::ring::predict $ring_test::sizes tt 27 1.15]
    set high [riot::ring::predict $ring_test::sizes tt 27 1.2]
    expr {$low < $middle && $middle < $high}
} -result 1

test ring-predict-outside {a supply outside the table's 1.1 to 1.3 V is refused} -body {
    riot::ring::predict $ring_test::sizes tt 27 1.35
} -returnCodes error -match glob -result {vdd: the device table holds the starving current from 1.1 to 1.3 V only*}

test ring-predict-passive {the passive corner only moves the capacitor} -body {
    set side [dict get $ring_test::sizes load_side]
    ring_test::near [riot::ring::predict $ring_test::sizes ss 27 1.2 ff] [ring_test::hand_frequency ss 27 1v2 1.2 $side 0.42 ff] 1e-9
} -result ok

test ring-double-width {doubling every starving width doubles the predicted clock} -body {
    set doubled [dict replace $ring_test::sizes starve_width 0.84]
    list [ring_test::near [riot::ring::predict $doubled ff -40 1.2] [expr {2.0 * [riot::ring::predict $ring_test::sizes ff -40 1.2]}] 1e-9] \
        [ring_test::near [riot::ring::predict $doubled ff -40 1.2] [ring_test::hand_frequency ff -40 1v2 1.2 [dict get $ring_test::sizes load_side] 0.84] 1e-9]
} -result {ok ok}

# Sizing
test ring-size-stages {the ring has an odd stage count of at most 7} -body {
    set stages [dict get $ring_test::sizes stages]
    list [expr {$stages % 2}] [expr {$stages <= 7}]
} -result {1 1}

test ring-size-even {an even stage count is refused} -setup {
    set saved $riot::ring::settings
    dict set riot::ring::settings stages 6
} -body {
    riot::ring::size $ring_test::spec
} -cleanup {
    set riot::ring::settings $saved
} -returnCodes error -match glob -result {ring: 6 stages; the ring needs an odd count from 3 to 7}

test ring-size-nine {nine stages are refused} -setup {
    set saved $riot::ring::settings
    dict set riot::ring::settings stages 9
} -body {
    riot::ring::size $ring_test::spec
} -cleanup {
    set riot::ring::settings $saved
} -returnCodes error -match glob -result {ring: 9 stages*}

test ring-size-centre {the chosen load puts the geometric centre of the extremes within half a step of 80 kHz} -body {
    set side [dict get $ring_test::sizes load_side]
    set misses {}
    foreach trial [list [expr {$side - 0.5}] $side [expr {$side + 0.5}]] {
        lassign [riot::ring::extremes [dict replace $ring_test::sizes load_side $trial] $ring_test::spec] slowest fastest
        lappend misses [expr {abs(log(sqrt($slowest * $fastest) / 80e3))}]
    }
    expr {[lindex $misses 1] <= [lindex $misses 0] && [lindex $misses 1] <= [lindex $misses 2]}
} -result 1

test ring-size-extremes {the extremes are the least and greatest prediction over 15 points} -body {
    set all {}
    foreach corner {tt ss ff sf fs} {
        foreach temperature {-40 27 125} {
            lappend all [riot::ring::predict $ring_test::sizes $corner $temperature 1.2]
        }
    }
    set all [lsort -real $all]
    list [ring_test::near [dict get $ring_test::sizes slowest] [lindex $all 0] 1e-12] \
        [ring_test::near [dict get $ring_test::sizes fastest] [lindex $all end] 1e-12]
} -result {ok ok}

test ring-size-narrow {a window narrower than the ring's spread is refused, naming the key} -body {
    riot::ring::size [dict replace $ring_test::spec clock {70e3 100e3}]
} -returnCodes error -match glob -result {clock: the ring spans * kHz over the corners, wider than 70 to 100 kHz}

test ring-leakage-hand {the worst leakage share is the lvt PMOS switch against the pull-down at fs, 125 C} -body {
    lassign [riot::ring::leakage $ring_test::sizes $ring_test::spec] share where
    set hand [expr {[ring_test::figure cut_p_w0p84_l1 fs 125 ioff_1v2] / [ring_test::figure starve_n_w0p42_l20 fs 125 id_on_1v2]}]
    list [ring_test::near $share $hand 1e-9] $where [expr {$share < 0.1}]
} -result {ok {cut_p_w0p84_l1 at fs and 125 C} 1}

test ring-leakage-survey {the survey's lvt 0.84/0.35 enable PMOS leaks most of the pull-down current at fs, 125 C} -body {
    lassign [riot::ring::leakage $ring_test::sizes $ring_test::spec {cut_p_w0p84_l0p35 down}] share where
    list [expr {$share > 0.5}] $where
} -result {1 {cut_p_w0p84_l0p35 at fs and 125 C}}

test ring-leakage-order {the worst of two devices is found in either order} -body {
    set one [riot::ring::leakage $ring_test::sizes $ring_test::spec {cut_p_w0p84_l1 down cut_p_w0p84_l0p35 down}]
    set two [riot::ring::leakage $ring_test::sizes $ring_test::spec {cut_p_w0p84_l0p35 down cut_p_w0p84_l1 down}]
    list [expr {$one eq $two}] [lindex $one 1]
} -result {1 {cut_p_w0p84_l0p35 at fs and 125 C}}

test ring-leakage-refused {a ring whose off device leaks past a tenth of its starving current is refused} -setup {
    set saved $riot::ring::settings
    dict set riot::ring::settings leakage_share 0.01
} -body {
    riot::ring::size $ring_test::spec
} -cleanup {
    set riot::ring::settings $saved
} -returnCodes error -match glob -result {corners: 5% of the starving current leaks through cut_p_w0p84_l1 at fs and 125 C}

# Device list
test ring-devices-width {every starving device takes the one starving width} -body {
    set widths {}
    foreach device [riot::ring::devices $ring_test::sizes] {
        if {[string match S* [dict get $device name]]} {
            lappend widths [dict get $device w]
        }
    }
    list [llength $widths] [lsort -unique $widths]
} -result {10 0.42}

test ring-devices-double {doubling the starving width in the sizes doubles all ten devices and nothing else} -body {
    set before [riot::ring::devices $ring_test::sizes]
    set after [riot::ring::devices [dict replace $ring_test::sizes starve_width 0.84]]
    set changed {}
    foreach one $before two $after {
        if {$one ne $two} {
            lappend changed [dict get $two name]:[dict get $two w]
        }
    }
    set changed
} -result {SP1:0.84 SN1:0.84 SP2:0.84 SN2:0.84 SP3:0.84 SN3:0.84 SP4:0.84 SN4:0.84 SP5:0.84 SN5:0.84}

# Clock bench figures
proc ring_test::output {first last top bottom} {
    return "Circuit: * clock\nclock_first = $first\nclock_edges 5 $first $last\nclock_swing $top $bottom\n"
}

test clock-frequency-hand {five periods between 20 us and 82.5 us are 80 kHz} -body {
    ring_test::near [riot::measure::clock_frequency [ring_test::output 20e-6 82.5e-6 75e-6 80e-6]] 80e3 1e-12
} -result ok

test clock-frequency-top-late {a 90% crossing just after the last edge fails} -body {
    riot::measure::clock_frequency [ring_test::output 20e-6 82.5e-6 82.50001e-6 80e-6]
} -returnCodes error -match glob -result {clock: the last period's 90% crossing*}

test clock-frequency-top-inside {a 90% crossing just before the last edge passes} -body {
    ring_test::near [riot::measure::clock_frequency [ring_test::output 20e-6 82.5e-6 82.49999e-6 80e-6]] 80e3 1e-12
} -result ok

test clock-frequency-bottom-early {a 10% crossing just before the first edge fails} -body {
    riot::measure::clock_frequency [ring_test::output 20e-6 82.5e-6 75e-6 19.99999e-6]
} -returnCodes error -match glob -result {clock: the last period's 10% crossing*}

test clock-frequency-reversed {a last edge before the first fails} -body {
    riot::measure::clock_frequency [ring_test::output 82.5e-6 20e-6 75e-6 80e-6]
} -returnCodes error -match glob -result {clock: the last edge at 20e-6 s does not follow*}

test clock-frequency-stalled {a ring that never ran prints no edges and fails} -body {
    riot::measure::clock_frequency "Circuit: * clock\nError: measure clock_first failed\n"
} -returnCodes error -match glob -result {clock: no 'clock_edges' line*}

test clock-frequency-no-swing {edges without the swing line fail} -body {
    riot::measure::clock_frequency "clock_edges 5 20e-6 82.5e-6\n"
} -returnCodes error -match glob -result {clock: no 'clock_swing' line*}

test clock-frequency-garbled {a garbled edge time fails} -body {
    riot::measure::clock_frequency [ring_test::output 20e-6 8x.5e-6 75e-6 80e-6]
} -returnCodes error -match glob -result {clock: * holds '8x.5e-6', not a number}

test clock-frequency-short {an edge line with a missing value fails} -body {
    riot::measure::clock_frequency "clock_edges 5 20e-6\nclock_swing 75e-6 80e-6\n"
} -returnCodes error -match glob -result {clock: cannot read 'clock_edges 5 20e-6'}

test clock-frequency-twice {two edge lines fail} -body {
    riot::measure::clock_frequency "[ring_test::output 20e-6 82.5e-6 75e-6 80e-6]clock_edges 5 20e-6 82.5e-6\n"
} -returnCodes error -match glob -result {clock: 'clock_edges' is printed twice}

test clock-frequency-count {a period count of zero fails} -body {
    riot::measure::clock_frequency "clock_edges 0 20e-6 82.5e-6\nclock_swing 75e-6 80e-6\n"
} -returnCodes error -match glob -result {clock: 0 measured periods*}

test clock-error-orders {the error is taken against the simulation, in both orders} -body {
    list [ring_test::near [riot::measure::clock_error 110e3 100e3] 10.0 1e-12] \
        [ring_test::near [riot::measure::clock_error 100e3 110e3] 9.0909090909 1e-9]
} -result {ok ok}

test clock-error-zero {a zero frequency fails} -body {
    riot::measure::clock_error 80e3 0
} -returnCodes error -match glob -result {clock: '0' is not a positive frequency}

test clock-prediction-lookup {the table is read at the run's supply, corner, passives and temperature} -body {
    set table {1.1 {tt {nominal {27 70000}}} 1.2 {tt {nominal {-40 79000 27 80000}} ss {low {27 60000}}}}
    list [riot::measure::clock_prediction $table 1.2 tt nominal 27] [riot::measure::clock_prediction $table 1.20000001 ss low 27.0] \
        [riot::measure::clock_prediction $table 1.1 tt nominal 27]
} -result {80000 60000 70000}

test clock-prediction-missing {a corner the table does not hold fails} -body {
    riot::measure::clock_prediction {1.2 {tt {nominal {27 80000}}}} 1.2 ss high 27
} -returnCodes error -match glob -result {clock: no prediction at 1.2 V, ss with high passives and 27 C}

# Clock bench on a known waveform and through its post script
proc ring_test::run_post {folder environment} {
    set names {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CAP}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    dict for {name value} [dict replace $environment SIGNOFF_DIR $folder] {
        set ::env($name) $value
    }
    set status [catch {exec tclsh [file join $ring_test::root bench clock_post.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return [list $status $output]
}

proc ring_test::folder {name text} {
    set folder [tcltest::makeDirectory ring_post_$name]
    if {$text ne ""} {
        tcltest::makeFile $text run.log $folder
    }
    return $folder
}

test clock-bench-known-wave {the bench's own measure lines read a 1.2 V trapezoid of 12.5 us period as 80 kHz} -constraints ngspice -body {
    set folder [tcltest::makeDirectory ring_wave]
    set channel [open [file join $ring_test::root views clock.sp]]
    set deck [read $channel]
    close $channel
    set lines {}
    foreach line [split $deck \n] {
        if {[string match XDUT* $line]} {
            set line "VCLK clk 0 pulse(0 1.2 3u 1u 1u 5.25u 12.5u)"
        }
        lappend lines $line
    }
    set deck [join [linsert $lines 2 ".param vdd=1.2"] \n]
    tcltest::makeFile $deck wave.sp $folder
    set output [exec ngspice -b [file join $folder wave.sp] 2>@1]
    ring_test::near [riot::measure::clock_frequency $output] 80e3 1e-6
} -result ok

test ring-start-fs-hot {the schematic ring starts and runs at fs and 125 C, where a leaky enable PMOS once held the NAND at 0.78 V} -constraints ngspice -body {
    source [file join $ring_test::root bench ngspice.tcl]
    set folder [tcltest::makeDirectory ring_fs_hot]
    set channel [open [file join $ring_test::root views clock.sp]]
    set body [lrange [split [string trimright [read $channel] \n] \n] 2 end-1]
    close $channel
    set lines [list ".param vdd=1.2" ".include [file join $ring_test::root views ring_clock.spice]" {*}$body]
    bench::write_deck $folder "ring clock at fs and 125 C" fs 125 $lines
    set log [exec sh -c "cd [list $folder] && SPICE_USERINIT_DIR=[list $folder] ngspice -b deck.sp 2>&1"]
    bench::check_log $log "ring at fs and 125 C"
    set frequency [riot::measure::clock_frequency $log]
    puts "    fs, 125 C: [format %.1f [expr {$frequency / 1e3}]] kHz"
    expr {$frequency > 40e3 && $frequency < 160e3}
} -result 1

set ring_test::good "clock_edges 5 3.7e-05 9.7e-05\nclock_swing 8.7e-05 7.9e-05\n"
set ring_test::corner {SIGNOFF_PROCESS tt SIGNOFF_TEMP 27.0 SIGNOFF_VDD 1.2 SIGNOFF_CAP typ}

test clock-post-good {the post script prints the frequency and the error against the tt, 27 C prediction} -body {
    lassign [ring_test::run_post [ring_test::folder good $ring_test::good] $ring_test::corner] status output
    set table [apply {{path} {source $path; return $ring_predict}} [file join $ring_test::root views ring_predict.tcl]]
    set predicted [dict get $table 1.2 tt nominal 27]
    set hand [expr {100.0 * abs($predicted - 5.0 / 60e-6) / (5.0 / 60e-6)}]
    list $status [lindex [split $output \n] 0] [ring_test::near [lindex [split [lindex [split $output \n] 1]] 2] $hand 1e-4]
} -result {0 {freq_khz = 83.3333} ok}

test clock-post-crossed {a run with the passives low at ss reads the ss, low prediction} -body {
    lassign [ring_test::run_post [ring_test::folder crossed $ring_test::good] {SIGNOFF_PROCESS ss SIGNOFF_TEMP 27.0 SIGNOFF_VDD 1.2 SIGNOFF_CAP low}] status output
    set table [apply {{path} {source $path; return $ring_predict}} [file join $ring_test::root views ring_predict.tcl]]
    set predicted [dict get $table 1.2 ss low 27]
    list $status [ring_test::near [lindex [split [lindex [split $output \n] 1]] 2] [expr {100.0 * abs($predicted - 5.0 / 60e-6) / (5.0 / 60e-6)}] 1e-4]
} -result {0 ok}

test clock-post-stalled {a ring that stalls prints no frequency and fails} -body {
    lassign [ring_test::run_post [ring_test::folder stalled "Error: measure clock_first failed\n"] $ring_test::corner] status output
    list $status [string match *freq_khz* $output] $output
} -result {1 0 {clock_post: clock: no 'clock_edges' line; the run did not reach its measured edges}}

test clock-post-missing {a run without its log fails} -body {
    lassign [ring_test::run_post [ring_test::folder missing ""] $ring_test::corner] status output
    list $status [string match {clock_post: cannot read *run.log} $output]
} -result {1 1}

test clock-post-garbled {a garbled swing line fails} -body {
    lassign [ring_test::run_post [ring_test::folder garbled "clock_edges 5 3.7e-05 9.7e-05\nclock_swing 8.7e-05 nan\n"] $ring_test::corner] status output
    list $status [string match *freq_khz* $output]
} -result {1 0}

test clock-post-passive {an unknown passive corner fails} -body {
    lassign [ring_test::run_post [ring_test::folder passive $ring_test::good] {SIGNOFF_PROCESS tt SIGNOFF_TEMP 27.0 SIGNOFF_VDD 1.2 SIGNOFF_CAP middle}] status output
    list $status $output
} -result {1 {clock_post: SIGNOFF_CAP names no passive corner of the prediction table}}

test clock-post-corner {a corner the prediction table does not hold fails} -body {
    lassign [ring_test::run_post [ring_test::folder corner $ring_test::good] {SIGNOFF_PROCESS tt SIGNOFF_TEMP 85.0 SIGNOFF_VDD 1.2 SIGNOFF_CAP typ}] status output
    list $status [string match *freq_khz* $output]
} -result {1 0}

::tcltest::cleanupTests
