# Device characterisation parsing

package require tcltest
::tcltest::configure -verbose {start pass error}
::tcltest::configure {*}$argv
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char parse.tcl]

# Write a curve as wrdata would, one column per probe
proc fake_output {names gates args} {
    set lines [list " [join [lmap name $names {format %-15s $name}] { }]"]
    set index 0
    foreach gate $gates {
        set row [format "% .8e" $gate]
        foreach curve $args {
            append row [format "  % .8e" [lindex $curve $index]]
        }
        lappend lines $row
        incr index
    }
    return [join $lines \n]\n
}

# Build the sweep of the script
proc sweep {} {
    set gates {}
    for {set index 0} {$index <= 1400} {incr index} {
        lappend gates [expr {-1.0 + 0.002 * $index}]
    }
    return $gates
}

# Square law with a small floor below the threshold
proc square_law {gates threshold factor width length} {
    lmap gate $gates {
        expr {$gate > $threshold ? 1e-15 + 0.5 * $factor * $width / $length * ($gate - $threshold) ** 2 : 1e-15}
    }
}

# Pure exponential weak inversion
proc exponential {gates slope celsius} {
    set thermal [expr {8.617333262e-5 * ($celsius + 273.15)}]
    lmap gate $gates {
        expr {1e-9 * exp(($gate - 0.3) / ($slope * $thermal))}
    }
}

test read-1 {a wrdata table reads into columns} -body {
    set columns [char::read_columns " v-sweep  i(vlin_1)\n 0.0  -1.5e-12\n 1.0e-03 -2.0e-12\n" test]
    list [dict keys $columns] [char::column $columns I(VLIN_1) test]
} -result {{v-sweep i(vlin_1)} {-1.5e-12 -2e-12}}

test read-2 {a garbled line fails} -body {
    char::read_columns " v-sweep  i(vlin_1)\n 0.0  -1.5e-12\n 1.0e-03 -2.0e-1x\n" test
} -returnCodes error -match glob -result {test: row 2 cannot be parsed*}

test read-3 {a line with a missing value fails} -body {
    char::read_columns " v-sweep  i(vlin_1)  i(vsat_1)\n 0.0  -1.5e-12  -3e-12\n 1.0e-03 -2.0e-12\n" test
} -returnCodes error -match glob -result {test: row 2 has 2 values for 3 columns*}

test read-4 {a missing column fails} -body {
    char::column [char::read_columns " v-sweep  i(vlin_1)\n 0.0  1e-12\n" test] i(vsat_1) test
} -returnCodes error -result {test: missing column i(vsat_1)}

test read-5 {output without data rows fails} -body {
    char::read_columns " v-sweep  i(vlin_1)\n" test
} -returnCodes error -result {test: no data rows}

test read-6 {a nan from ngspice fails} -body {
    char::read_columns " v-sweep  i(vlin_1)\n 0.0  nan\n" test
} -returnCodes error -match glob -result {*"nan" is not a number}

test square-1 {a square law gives its vth and kp within 2%} -body {
    set gates [sweep]
    set text [fake_output {v-sweep i(vlin_1)} $gates [square_law $gates 0.45 200e-6 4 1]]
    set columns [char::read_columns $text square]
    set gates [char::column $columns v-sweep square]
    set currents [char::column $columns i(vlin_1) square]
    set vth [char::threshold $gates $currents 4 1]
    set kp [char::current_factor $gates $currents 4 1 [expr {$vth + 0.2}] [expr {$vth + 0.4}]]
    set expected [expr {0.45 + sqrt(2 * 100e-9 * 4 / (200e-6 * 4))}]
    list [expr {abs($vth / $expected - 1) < 0.02}] [expr {abs($kp / 200e-6 - 1) < 0.02}]
} -result {1 1}

test slope-1 {an exponential gives its slope factor within 2%} -body {
    set gates [sweep]
    set text [fake_output {v-sweep i(vlin_1)} $gates [exponential $gates 1.4 27]]
    set columns [char::read_columns $text slope]
    set n [char::slope_factor [char::column $columns v-sweep slope] [char::column $columns i(vlin_1) slope] 1 1 27]
    expr {abs($n / 1.4 - 1) < 0.02}
} -result 1

test crossing-1 {a current that never reaches the target fails} -body {
    char::crossing {0.0 0.5 1.0} {1e-12 1e-10 1e-8} 5e-6
} -returnCodes error -result {current never reaches 5e-06 A}

test crossing-2 {junction current at the bottom of the sweep is passed over} -body {
    format %.3f [char::crossing {-0.2 0.0 0.2 0.4} {2e-5 1e-9 1e-7 1e-5} 1e-6]
} -result 0.300

test table-1 {a missing figure fails the table} -body {
    set devices {{name mim_w22_l22 model sky130_fd_pr__cap_mim_m3_1 w 22 l 22 nf 1 role mim}}
    set table {mim_w22_l22 {tt {27 {cap 9.8e-13}}}}
    char::check_table $table $devices {tt ss} 27
} -returnCodes error -result {missing values: mim_w22_l22 ss 27 cap}

test table-2 {a value that is not a number fails the table} -body {
    set devices {{name mim_w22_l22 model sky130_fd_pr__cap_mim_m3_1 w 22 l 22 nf 1 role mim}}
    char::check_table {mim_w22_l22 {tt {27 {cap nan}}}} $devices tt 27
} -returnCodes error -result {missing values: mim_w22_l22 tt 27 cap}

test on-1 {a starving device reads its current at |Vgs| = 1.1, 1.2, 1.3 V and its conductance at |Vds| 0.1 V} -body {
    set gates [sweep]
    set saturation [square_law $gates 0.4 200e-6 0.42 20]
    set linear [lmap current $saturation {expr {0.25 * $current}}]
    set figures [char::on_figures $gates $saturation $linear 0.1]
    set hand {}
    foreach supply {1.1 1.2 1.3} {
        set current [expr {1e-15 + 0.5 * 200e-6 * 0.42 / 20 * ($supply - 0.4) ** 2}]
        lappend hand [expr {abs([dict get $figures id_on_[string map {. v} $supply]] / $current - 1.0) < 1e-6}] \
            [expr {abs([dict get $figures g_on_[string map {. v} $supply]] / (2.5 * $current) - 1.0) < 1e-6}]
    }
    list [lsort [dict keys $figures]] $hand
} -result {{g_on_1v1 g_on_1v2 g_on_1v3 id_on_1v1 id_on_1v2 id_on_1v3} {1 1 1 1 1 1}}

test on-2 {a starving device without current at full drive fails} -body {
    set gates [sweep]
    set off [lmap gate $gates {expr {0.0}}]
    char::on_figures $gates $off $off 0.1
} -returnCodes error -result {no current at full gate drive of 1.1 V}

test on-3 {a sweep that stops short of 1.3 V fails} -body {
    char::on_figures {0.0 0.6 1.2} {0 1e-7 1e-6} {0 1e-8 1e-7} 0.1
} -returnCodes error -result {1.3 is outside the sweep}

test roles-1 {the ring's roles take the polarity and figures they need} -body {
    list [char::is_pmos pstarve] [char::is_pmos pswitch] [char::is_pmos nstarve] [char::is_pmos nswitch] \
        [lrange [char::figures nstarve] 5 end] [lrange [char::figures pswitch] 5 end]
} -result {1 1 0 0 {id_on_1v1 g_on_1v1 id_on_1v2 g_on_1v2 id_on_1v3 g_on_1v3} {vgs_diode_200n vgs_diode_5u}}

test table-9 {a starving device without g_on_1v3 fails the table} -body {
    set devices {{name starve_n_w0p42_l20 model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 20 nf 1 role nstarve}}
    set figures {vth 0.4 kp 2e-4 n 1.4 ioff_1v2 1e-12 ioff_0v42 4e-13 id_on_1v1 1e-6 g_on_1v1 3e-6 id_on_1v2 1.2e-6 g_on_1v2 3.4e-6 id_on_1v3 1.4e-6}
    char::check_table [list starve_n_w0p42_l20 [list tt [list 27 $figures]]] $devices tt 27
} -returnCodes error -result {missing values: starve_n_w0p42_l20 tt 27 g_on_1v3}

test table-3 {the table is written with sorted keys} -body {
    char::format_table {b {tt {125 {vth 0.3} 27 {vth 0.4 kp 1.234567891e-4}}} a {ss {-40 {cap 1e-12}}}}
} -result {    a {
        ss {
            -40 {cap 1e-12}
        }
    }
    b {
        tt {
            27 {kp 0.000123457 vth 0.4}
            125 {vth 0.3}
        }
    }}

test early-1 {a straight output line gives its Early voltage} -body {
    set drains {0.4 0.45 0.5 0.55 0.6}
    set currents [lmap drain $drains {expr {5e-6 * (1 + $drain / 20.0)}}]
    format %.6f [char::early_voltage $drains $currents 0.4 0.5 0.6]
} -result 20.500000

test early-2 {a current that falls with the drain voltage fails} -body {
    char::early_voltage {0.4 0.5 0.6} {5.2e-6 5.1e-6 5.0e-6} 0.4 0.5 0.6
} -returnCodes error -match glob -result {output conductance -1e-06 S is not positive}

test early-3 {a drain sweep short of the upper point fails} -body {
    char::early_voltage {0.4 0.45 0.5 0.55} {5.0e-6 5.1e-6 5.2e-6 5.3e-6} 0.4 0.5 0.6
} -returnCodes error -result {0.6 is outside the sweep}

test early-4 {a current of the wrong sign fails} -body {
    char::early_voltage {0.4 0.5 0.6} {-5.0e-6 -4.9e-6 -4.8e-6} 0.4 0.5 0.6
} -returnCodes error -match glob -result {drain current -4.9e-06 A at 0.5 V is not positive}

test early-5 {an early.txt table reads into one figure per probe} -body {
    set text " v-sweep i(vout_5u_1) i(vout_200n_1)\n 0.4 5.0e-6 2.0e-7\n 0.5 5.1e-6 2.01e-7\n 0.6 5.2e-6 2.02e-7\n"
    set figures [char::early_figures $text {a {early_5u i(vout_5u_1) early_200n i(vout_200n_1)}} {0.4 0.5 0.6} 0.1 test]
    lmap figure {early_5u early_200n} {format %.2f [dict get $figures a $figure]}
} -result {5.10 20.10}

test early-6 {a garbled current in early.txt fails} -body {
    set text " v-sweep i(vout_5u_1)\n 0.4 5.0e-6\n 0.5 5.1e-6\n 0.6 5.2e-b\n"
    char::early_figures $text {a {early_5u i(vout_5u_1)}} {0.4 0.5 0.6} 0.1 test
} -returnCodes error -match glob -result {test: row 3 cannot be parsed*}

test early-7 {a probe missing from early.txt fails} -body {
    set text " v-sweep i(vout_5u_1)\n 0.4 5.0e-6\n 0.5 5.1e-6\n 0.6 5.2e-6\n"
    char::early_figures $text {a {early_5u i(vout_5u_1) early_200n i(vout_200n_1)}} {0.4 0.5 0.6} 0.1 test
} -returnCodes error -result {test a early_200n: test: missing column i(vout_200n_1)}

test early-8 {an early.txt run that stopped short fails} -body {
    set text " v-sweep i(vout_5u_1)\n 0.4 5.0e-6\n 0.5 5.1e-6\n"
    char::early_figures $text {a {early_5u i(vout_5u_1)}} {0.4 0.5 0.6} 0.1 test
} -returnCodes error -match glob -result {test: the drain sweep stopped at 0.5 V after 2 of 3 points}

test deviation-1 {the sample deviation divides by n - 1} -body {
    format %.6f [char::deviation {1 2 3 4}]
} -result 1.290994

test deviation-2 {a garbled sample fails} -body {
    char::deviation {0.41 0.42 nan}
} -returnCodes error -result {sample "nan" is not a finite number}

test deviation-3 {one sample fails} -body {
    char::deviation 0.41
} -returnCodes error -result {1 samples are too few for a deviation}

test deviation-4 {a geometry short of one seed fails} -body {
    set values {}
    for {set seed 1} {$seed < $char::mismatch_seeds} {incr seed} {
        lappend values [expr {0.4 + 0.001 * $seed}]
    }
    char::mismatch_deviations [list pmos_a $values]
} -returnCodes error -result {pmos_a has 29 of 30 mismatch samples}

test deviation-5 {every geometry gets its own deviation} -body {
    set samples {}
    for {set seed 1} {$seed <= $char::mismatch_seeds} {incr seed} {
        dict lappend samples pmos_a [expr {$seed % 2 ? 0.401 : 0.399}]
        dict lappend samples pmos_b [expr {$seed % 2 ? 0.402 : 0.398}]
    }
    dict map {name values} [char::mismatch_deviations $samples] {format %.5f [dict get $values sigma_vth]}
} -result {pmos_a 0.00102 pmos_b 0.00203}

test table-4 {a PMOS without sigma_vth at tt and 27 C fails} -body {
    set devices {{name p model sky130_fd_pr__pfet_01v8_lvt w 2 l 1 nf 1 role pmos}}
    set figures {vth 0.4 kp 6e-5 n 1.8 ioff_1v2 1e-12 ioff_0v42 1e-12 vgs_diode_200n 0.3 vgs_diode_5u 0.6 early_200n 4 early_5u 9}
    char::check_table [list p [list tt [list 27 $figures]]] $devices tt 27
} -returnCodes error -result {missing values: p tt 27 sigma_vth}

test table-5 {sigma_vth is asked for at tt and 27 C only} -body {
    set devices {{name p model sky130_fd_pr__pfet_01v8_lvt w 2 l 1 nf 1 role pmos}}
    set figures {vth 0.4 kp 6e-5 n 1.8 ioff_1v2 1e-12 ioff_0v42 1e-12 vgs_diode_200n 0.3 vgs_diode_5u 0.6 early_200n 4 early_5u 9}
    set table [list p [list tt [list -40 $figures 27 [concat $figures sigma_vth 0.007]] sf [list -40 $figures 27 $figures]]]
    char::check_table $table $devices {tt sf} {-40 27}
} -result {}

test table-6 {a PMOS without early_5u fails} -body {
    set devices {{name p model sky130_fd_pr__pfet_01v8_lvt w 2 l 1 nf 1 role pmos}}
    set figures {vth 0.4 kp 6e-5 n 1.8 ioff_1v2 1e-12 ioff_0v42 1e-12 vgs_diode_200n 0.3 vgs_diode_5u 0.6 early_200n 4}
    char::check_table [list p [list sf [list -40 $figures]]] $devices sf -40
} -returnCodes error -result {missing values: p sf -40 early_5u}

# Build an input ramp from 0 V to the supply in 1 mV steps
proc input_sweep {supply} {
    set inputs {}
    for {set index 0} {$index <= round($supply / 0.001)} {incr index} {
        lappend inputs [expr {0.001 * $index}]
    }
    return $inputs
}

# Drop the output to a low level once the input passes a trip point
proc snapping_output {inputs supply trip} {
    lmap input $inputs {
        expr {$input < $trip ? $supply - 0.1 * $input : 0.01}
    }
}

# Write a ramp file as wrdata does, time first
proc ramp_file {input output inputs outputs} {
    set times [lmap value $inputs {expr {$value * 1e-4}}]
    fake_output [list time $input $output] $times $inputs $outputs
}

test trip-1 {a clean input ramp gives the first fall through VDD/2} -body {
    set inputs [input_sweep 1.2]
    set text [ramp_file v(in_1v2) v(out_1v2_1) $inputs [snapping_output $inputs 1.2 0.7695]]
    set figures [char::trip_figures $text v(in_1v2) {s {trip_1v2 v(out_1v2_1)}} 1.2 test]
    format %.5f [dict get $figures s trip_1v2]
} -result 0.76947

test trip-2 {an output that never falls through VDD/2 fails} -body {
    set inputs [input_sweep 1.1]
    set text [ramp_file v(in_1v1) v(out_1v1_1) $inputs [lmap input $inputs {expr {1.1 - 0.4 * $input}}]]
    char::trip_figures $text v(in_1v1) {s {trip_1v1 v(out_1v1_1)}} 1.1 test
} -returnCodes error -result {test s trip_1v1: output never falls through 0.55 V}

test trip-3 {an output that starts below VDD/2 fails} -body {
    set inputs [input_sweep 1.1]
    set text [ramp_file v(in_1v1) v(out_1v1_1) $inputs [lmap input $inputs {expr {0.5 - 0.1 * $input}}]]
    char::trip_figures $text v(in_1v1) {s {trip_1v1 v(out_1v1_1)}} 1.1 test
} -returnCodes error -result {test s trip_1v1: output never falls through 0.55 V}

test trip-4 {the earlier of two falls is taken} -body {
    set xs {0.0 0.1 0.2 0.3 0.4 0.5}
    list [char::falling_crossing $xs {1.2 0.0 1.2 1.2 0.0 0.0} 0.6] [char::falling_crossing $xs {1.2 1.2 1.2 0.0 1.2 0.0} 0.6]
} -result {0.05 0.25}

test trip-4b {an output that comes back above VDD/2 after its fall fails, as a jump between branches would} -body {
    set inputs [input_sweep 1.1]
    set outputs [lmap input $inputs {expr {$input < 0.55 ? 1.0 : ($input < 0.6 ? 0.04 : ($input < 0.69 ? 1.09 : 0.0))}}]
    set text [ramp_file v(in_1v1) v(out_1v1_1) $inputs $outputs]
    char::trip_figures $text v(in_1v1) {s {trip_1v1 v(out_1v1_1)}} 1.1 test
} -returnCodes error -match glob -result {test s trip_1v1: the output comes back above 0.55 V at 0.6000 V after falling at 0.5495 V}

test trip-5 {a garbled line in a trip ramp fails} -body {
    set inputs [input_sweep 1.3]
    set text [ramp_file v(in_1v3) v(out_1v3_1) $inputs [snapping_output $inputs 1.3 0.85]]
    set text [string map {"1.20000000e+00  " "1.2000000xe+00  "} $text]
    char::trip_figures $text v(in_1v3) {s {trip_1v3 v(out_1v3_1)}} 1.3 test
} -returnCodes error -match glob -result {test: row * cannot be parsed*}

test trip-6 {a probe missing from a trip ramp fails} -body {
    set inputs [input_sweep 1.2]
    set text [ramp_file v(in_1v2) v(out_1v2_1) $inputs [snapping_output $inputs 1.2 0.77]]
    char::trip_figures $text v(in_1v2) {s {trip_1v2 v(out_1v2_2)}} 1.2 test
} -returnCodes error -result {test: missing column v(out_1v2_2)}

test trip-7 {a trip ramp that stopped short of VDD fails} -body {
    set inputs [input_sweep 1.1]
    set text [ramp_file v(in_1v2) v(out_1v2_1) $inputs [snapping_output $inputs 1.2 0.77]]
    char::trip_figures $text v(in_1v2) {s {trip_1v2 v(out_1v2_1)}} 1.2 test
} -returnCodes error -match glob -result {test: the input ran from 0.0 V to 1.1 V, not 0 V to 1.2 V}

test trip-8 {an input that falls back fails} -body {
    set inputs [input_sweep 1.2]
    lset inputs 500 0.3
    set text [ramp_file v(in_1v2) v(out_1v2_1) $inputs [snapping_output $inputs 1.2 0.77]]
    char::trip_figures $text v(in_1v2) {s {trip_1v2 v(out_1v2_1)}} 1.2 test
} -returnCodes error -match glob -result {test: the input falls from 0.499 V to 0.3 V}

test table-7 {a Schmitt stage without trip_1v3 fails} -body {
    set devices {{name s model sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1 role schmitt feedback 0.42 pmos_model sky130_fd_pr__pfet_01v8_lvt}}
    char::check_table {s {tt {27 {trip_1v1 0.70 trip_1v2 0.77}}}} $devices tt 27
} -returnCodes error -result {missing values: s tt 27 trip_1v3}

test table-8 {a garbled trip point fails the table} -body {
    set devices {{name s model sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1 role schmitt feedback 0.42 pmos_model sky130_fd_pr__pfet_01v8_lvt}}
    char::check_table {s {tt {27 {trip_1v1 0.70 trip_1v2 0.7x7 trip_1v3 0.83}}}} $devices tt 27
} -returnCodes error -result {missing values: s tt 27 trip_1v2}

# Load the committed table
set table [apply {{path} {source $path; return $sky130_devices}} [file join $root tech sky130_devices.tcl]]

# Tell whether a figure is within a ratio of its estimate
proc close_to {value estimate ratio} {
    expr {$value > $estimate / $ratio && $value < $estimate * $ratio}
}

test crosscheck-1 {the ratio test catches a doubled or halved figure} -body {
    list [close_to 2.0 1.0 1.4] [close_to 0.5 1.0 1.4] [close_to 1.3 1.0 1.4] [close_to 0.75 1.0 1.4]
} -result {0 0 1 1}

test crosscheck-2 {sigma_vth of the 128/8 mirror follows the 16/8 mirror scaled by sqrt(W L)} -body {
    set sigma [dict get $table pmos_mirror_w128_l8 tt 27 sigma_vth]
    set estimate [expr {[dict get $table pmos_mirror_w16_l8 tt 27 sigma_vth] * sqrt(16.0 * 8) / sqrt(128.0 * 8)}]
    puts "sigma_vth [format %.4g $sigma] V, Pelgrom estimate [format %.4g $estimate] V"
    close_to $sigma $estimate 1.4
} -result 1

test crosscheck-3 {sigma_vth of the 128/8 mirror follows the kit's mismatch coefficient} -body {
    set channel [open [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]]
    set text [read $channel]
    close $channel
    if {![regexp {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt\s*=\s*(\S+)} $text -> coefficient]} {
        error "no mismatch coefficient for sky130_fd_pr__pfet_01v8_lvt in models_global.spice"
    }
    set sigma [dict get $table pmos_mirror_w128_l8 tt 27 sigma_vth]
    set estimate [expr {$coefficient / sqrt(128.0 * 8)}]
    puts "sigma_vth [format %.4g $sigma] V, kit estimate [format %.4g $estimate] V"
    close_to $sigma $estimate 1.4
} -result 1

test crosscheck-4 {early_5u of the 128/8 mirror at sf and -40 C matches a two-point run} -setup {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] riot-char-test-[pid]]
    file mkdir $folder
} -body {
    set vgs [dict get $table pmos_mirror_w128_l8 sf -40 vgs_diode_5u]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set output [file join $folder early.txt]
    set deck [join [list "* early_5u check" ".lib \"$library\" sf" ".temp -40" \
        "Vrail rail 0 1.2" "Vgate rail gate $vgs" "Vdrain rail out 0.4" \
        "Xout drain gate rail rail sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=1" "Vsense drain out 0" \
        .control "dc Vdrain 0.4 0.6 0.2" "set wr_singlescale" "set wr_vecnames" "wrdata $output i(vsense)" .endc .end] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set log [exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder deck.sp] 2>@1]
    if {[regexp -line {^\s*(Error|Fatal)\M.*$} $log line]} {
        error "ngspice: $line"
    }
    set channel [open $output]
    set columns [char::read_columns [read $channel] early.txt]
    close $channel
    lassign [char::column $columns i(vsense) early.txt] low high
    if {$high eq ""} {
        error "early.txt holds fewer than two points"
    }
    set estimate [expr {($low + $high) / 2.0 / (($high - $low) / 0.2)}]
    set early [dict get $table pmos_mirror_w128_l8 sf -40 early_5u]
    puts "early_5u [format %.4g $early] V, two-point run [format %.4g $estimate] V"
    close_to $early $estimate 1.05
} -cleanup {
    file delete -force $folder
} -result 1

test crosscheck-5 {trip_1v2 of the Schmitt stage at tt and 27 C matches a separate slow ramp within 5 mV} -setup {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] riot-trip-test-[pid]]
    file mkdir $folder
} -body {
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set deck [join [list "* trip_1v2 check" ".lib \"$library\" tt" ".temp 27" \
        "Vdd vdd 0 1.2" "Vx x 0 pwl(0 0 50u 1.2)" \
        "XIN t x n 0 $nfet W=0.84 L=0.35" \
        "XIM n x 0 0 $nfet W=0.84 L=0.35" \
        "XIF vdd t n 0 $nfet W=0.42 L=0.35" \
        "XIP t x vdd vdd $pfet W=0.84 L=0.35" \
        "XLN y t 0 0 $nfet W=0.84 L=0.35" \
        "XLP y t vdd vdd $pfet W=0.84 L=0.35" \
        .control "tran 10n 50u 0 10n" "meas tran upper_time when v(t)=0.6 fall=1" "let upper_trip = 1.2 * upper_time / 50u" {echo "upper_trip = $&upper_trip"} .endc .end] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set log [exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder deck.sp] 2>@1]
    if {[regexp -line {^\s*(Error|Fatal)\M.*$} $log line]} {
        error "ngspice: $line"
    }
    if {![regexp -line {^\s*upper_trip\s*=\s*(\S+)} $log -> trip] || ![string is double -strict $trip]} {
        error "ngspice gave no upper_trip measurement"
    }
    set figure [dict get $table schmitt_w0p84 tt 27 trip_1v2]
    puts "trip_1v2 [format %.4f $figure] V, separate ramp [format %.4f $trip] V"
    expr {abs($figure - $trip) < 0.005}
} -cleanup {
    file delete -force $folder
} -result 1

test options-1 {more than 4 parallel runs is refused} -body {
    exec [info nameofexecutable] [file join $root char characterise.tcl] -j 5
} -returnCodes error -match glob -result {*-j takes 1 to 4 parallel ngspice runs*}

::tcltest::cleanupTests
