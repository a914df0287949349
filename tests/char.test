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

test options-1 {more than 4 parallel runs is refused} -body {
    exec [info nameofexecutable] [file join $root char characterise.tcl] -j 5
} -returnCodes error -match glob -result {*-j takes 1 to 4 parallel ngspice runs*}

::tcltest::cleanupTests
