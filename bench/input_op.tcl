# CCO input branch operating points

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]

set corners {tt ss ff sf fs}
set temperatures {-40 27 125}
set ends {low 200e-9 high 5e-6}
set supply 1.2
set iin_low 0.15
set iin_high 0.6
set cascode_min 0.15
set quantities {iin pg vds vcg vsg vcut}

proc fail {message} {
    puts stderr "input_op: $message"
    exit 1
}

# Read the options
set netlist [file join $root views cco.spice]
set sizes ""
set output ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -glob -- $option {
        -sizes {
            set arguments [lassign $arguments sizes]
        }
        -o {
            set arguments [lassign $arguments output]
        }
        -* {
            fail "usage: tclsh bench/input_op.tcl ?netlist? ?-sizes cco_sizes.txt? ?-o table.tcl?"
        }
        default {
            set netlist $option
        }
    }
}
set netlist [file normalize $netlist]
if {$sizes eq ""} {
    set sizes [file join [file dirname $netlist] cco_sizes.txt]
}
if {![file readable $netlist]} {
    fail "cannot read the netlist $netlist"
}
if {[catch {bench::jobs} jobs]} {
    fail $jobs
}

# Read the sizer's headroom table
proc sizer_table {path} {
    set table {}
    set inside 0
    foreach line [split [bench::read_file $path] \n] {
        if {[string match "# corner temp current*" $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(tt|ss|ff|sf|fs)\s} $line]} {
            break
        }
        lassign $line corner temperature current iin vsg vcut vds
        set end [expr {$current < 1e-6 ? "low" : "high"}]
        dict set table $corner $temperature $end [dict create iin $iin vsg $vsg vcut $vcut vds $vds]
    }
    return $table
}
if {[catch {sizer_table $sizes} sizer]} {
    fail "cannot read the sizer's headroom table: $sizer"
}
foreach corner $corners {
    foreach temperature $temperatures {
        foreach end {low high} {
            if {![dict exists $sizer $corner $temperature $end]} {
                fail "$sizes has no headroom row for $corner $temperature C at the $end end"
            }
        }
    }
}
puts "input_op: $netlist, [llength $corners] corners, [llength $temperatures] temperatures, $jobs parallel runs"

# Write the deck of one corner and temperature
#
# Both ends of the range run in one deck, so the models load once. The sink
# turns off below 0 V, so no node is pulled under the substrate.
proc write_deck {folder corner temperature} {
    global copy ends supply
    set lines [list ".include \"$copy\"" ".param iin=[dict get $ends low]"]
    lappend lines "VDD vdd 0 $supply" "VEN en 0 $supply"
    lappend lines "BSINK iin 0 I={iin}*tanh(max(V(iin),0)/0.02)"
    lappend lines "XDUT vdd 0 en iin out cco" .control
    set first 1
    foreach {end current} $ends {
        if {!$first} {
            lappend lines "alterparam iin=$current" reset
        }
        set first 0
        lappend lines op
        lappend lines "let ${end}_iin = v(iin)"
        lappend lines "let ${end}_pg = v(xdut.pg)"
        lappend lines "let ${end}_vds = v(xdut.pg) - v(iin)"
        lappend lines "let ${end}_vcg = v(xdut.vcg)"
        lappend lines "let ${end}_vsg = v(xdut.s0) - v(xdut.pg)"
        lappend lines "let ${end}_vcut = v(vdd) - v(xdut.s0)"
        lappend lines "print ${end}_iin ${end}_pg ${end}_vds ${end}_vcg ${end}_vsg ${end}_vcut"
    }
    lappend lines .endc
    bench::write_deck $folder "riot input_op at $corner and $temperature C" $corner $temperature $lines
}

# Prepare one run folder per corner and temperature
set scratch [bench::scratch input-op]

# Copy the netlist, so a sizer run during the bench cannot change it
set copy [file join $scratch cco.spice]
file copy -force $netlist $copy
set runs {}
foreach corner $corners {
    foreach temperature $temperatures {
        set folder [file join $scratch ${corner}_$temperature]
        if {[catch {write_deck $folder $corner $temperature} message]} {
            fail "cannot write the deck of $corner $temperature C: $message"
        }
        lappend runs [list "$corner $temperature C" $folder]
    }
}

# Run ngspice
set started [clock milliseconds]
set results [bench::run_all $runs $jobs input_op]
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "input_op: simulations took $seconds s"

# Read every point and judge it against the rules
set rows {}
set errors {}
set failures {}
foreach corner $corners {
    foreach temperature $temperatures {
        set key "$corner $temperature C"
        lassign [dict get $results $key] status log
        set names {}
        foreach end {low high} {
            foreach quantity $quantities {
                lappend names ${end}_$quantity
            }
        }
        if {[catch {bench::values $log $names $key} values]} {
            lappend errors "$values (see [file join $scratch ${corner}_$temperature ngspice.log])"
            continue
        }
        if {$status ne "ok"} {
            lappend errors "$key: ngspice did not finish cleanly"
            continue
        }
        foreach {end current} $ends {
            set row [dict create corner $corner temperature $temperature current $current]
            foreach quantity $quantities {
                dict set row $quantity [dict get $values ${end}_$quantity]
            }
            set reference [dict get $sizer $corner $temperature $end]
            foreach quantity {iin vsg vds} {
                dict set row sizer_$quantity [dict get $reference $quantity]
                dict set row delta_$quantity [expr {[dict get $row $quantity] - [dict get $reference $quantity]}]
            }
            set broken {}
            if {[dict get $row iin] < $iin_low} {
                lappend broken "V(IIN) under $iin_low V"
            }
            if {[dict get $row iin] > $iin_high} {
                lappend broken "V(IIN) over $iin_high V"
            }
            if {[dict get $row vds] < $cascode_min} {
                lappend broken "cascode Vds under $cascode_min V"
            }
            dict set row verdict [expr {$broken eq "" ? "pass" : "fail"}]
            if {$broken ne ""} {
                lappend failures "$corner $temperature C [format %g $current] A: [join $broken {, }]"
            }
            lappend rows $row
        }
    }
}
if {$errors ne ""} {
    fail "the run could not be made, runs are kept in $scratch\n  [join $errors "\n  "]"
}

# Print the table, one Tcl list a line
set columns {corner temperature current iin sizer_iin delta_iin pg vds sizer_vds delta_vds vcg vsg sizer_vsg verdict}
puts "# [join $columns { }]"
foreach row $rows {
    set fields {}
    foreach column $columns {
        set value [dict get $row $column]
        switch -- $column {
            corner - verdict {
                lappend fields [format %-4s $value]
            }
            temperature {
                lappend fields [format %4s $value]
            }
            current {
                lappend fields [format %-6g $value]
            }
            default {
                lappend fields [format %+.4f $value]
            }
        }
    }
    puts [join $fields "  "]
}

# Summarise the extremes and the sizer's error
proc extreme {rows key order} {
    set best ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$best eq "" || ($order eq "lowest" ? $value < [dict get $best $key] : $value > [dict get $best $key])} {
            set best $row
        }
    }
    return [format "%+.4f V at %s %s C %g A" [dict get $best $key] [dict get $best corner] [dict get $best temperature] [dict get $best current]]
}
proc largest_error {rows key} {
    set worst 0.0
    set where ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$where eq "" || abs($value) > abs($worst)} {
            set worst $value
            set where "[dict get $row corner] [dict get $row temperature] C [format %g [dict get $row current]] A"
        }
    }
    return [format "%+.4f V at %s" $worst $where]
}
puts "input_op: lowest V(IIN) [extreme $rows iin lowest]"
puts "input_op: highest V(IIN) [extreme $rows iin highest]"
puts "input_op: least cascode Vds [extreme $rows vds lowest]"
foreach {key label} {delta_iin V(IIN) delta_vds "cascode Vds" delta_vsg "mirror Vsg"} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row $key]}]
    }
    puts "input_op: simulation minus sizer, $label: largest [largest_error $rows $key], mean [format %+.4f [expr {$sum / [llength $rows]}]] V"
}

# Write the table for other scripts
if {$output ne ""} {
    set text "# Generated by tclsh bench/input_op.tcl; do not edit\nset input_op \{\n"
    foreach row $rows {
        append text "    \{$row\}\n"
    }
    append text "\}\n"
    if {[catch {bench::write_file $output $text} message]} {
        fail "cannot write $output: $message"
    }
}

# Judge the run
if {$failures ne ""} {
    puts "input_op: [llength $failures] of [llength $rows] points fail, runs are kept in $scratch"
    foreach failure $failures {
        puts "input_op: FAIL $failure"
    }
    exit 1
}
file delete -force $scratch
puts "input_op: all [llength $rows] points pass"
