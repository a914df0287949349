# Device figures from ngspice curves

namespace eval char {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable boltzmann_over_charge 8.617333262e-5
    variable mismatch_corner tt
    variable mismatch_celsius 27
    variable mismatch_seeds 30
    variable on_supplies {1v1 1.1 1v2 1.2 1v3 1.3}
}

# Read a wrdata table into a dict of column name to values
proc char::read_columns {text what} {
    variable number
    set names {}
    set columns {}
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }

        # Take the first line as the column names
        if {$names eq ""} {
            set names [string tolower [regexp -all -inline {\S+} $line]]
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$what: repeated column name in \"[string range $line 0 120]\""
            }
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }

        # Check every field of a data row
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$what: row $row has [llength $fields] values for [llength $names] columns: \"[string range $line 0 120]\""
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "$what: row $row cannot be parsed, \"$field\" is not a number"
            }
            dict lappend columns $name [expr {double($field)}]
        }
    }

    if {$names eq ""} {
        error "$what: no output"
    }
    if {$row == 0} {
        error "$what: no data rows"
    }
    return $columns
}

# Fetch one column, failing if ngspice did not write it
proc char::column {columns name what} {
    set name [string tolower $name]
    if {![dict exists $columns $name]} {
        error "$what: missing column $name"
    }
    return [dict get $columns $name]
}

# Interpolate a curve linearly at x
proc char::value_at {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "[format %g $x] is outside the sweep"
    }
    for {set index 1} {$index < $last && [lindex $xs $index] < $x} {incr index} {}
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Find the x where a rising current reaches a target
#
# The search walks down from the top of the sweep, so junction current and
# GIDL at the far end of the sweep cannot produce a false crossing. Between
# two positive points the current is interpolated on a log scale.
proc char::crossing {xs ys target} {
    set index [expr {[llength $ys] - 1}]
    if {$index < 1 || [lindex $ys $index] < $target} {
        error "current never reaches [format %g $target] A"
    }
    while {$index > 0 && [lindex $ys [expr {$index - 1}]] >= $target} {
        incr index -1
    }
    if {$index == 0} {
        error "current is above [format %g $target] A over the whole sweep"
    }

    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    if {$y0 > 0} {
        return [expr {$x0 + ($x1 - $x0) * log($target / $y0) / log($y1 / $y0)}]
    }
    return [expr {$x0 + ($x1 - $x0) * ($target - $y0) / ($y1 - $y0)}]
}

# Measure the constant-current threshold
proc char::threshold {gates currents width length} {
    return [crossing $gates $currents [expr {100e-9 * $width / $length}]]
}

# Measure mu*Cox from sqrt(Id) at two gate voltages
proc char::current_factor {gates currents width length low high} {
    set root_low [expr {sqrt(max(0.0, [value_at $gates $currents $low]))}]
    set root_high [expr {sqrt(max(0.0, [value_at $gates $currents $high]))}]
    set slope [expr {($root_high - $root_low) / ($high - $low)}]
    return [expr {2.0 * $length / $width * $slope * $slope}]
}

# Measure the subthreshold slope factor over one decade below the threshold current
proc char::slope_factor {gates currents width length celsius} {
    variable boltzmann_over_charge
    set reference [expr {100e-9 * $width / $length}]
    set bottom [crossing $gates $currents [expr {$reference / 100.0}]]
    set top [crossing $gates $currents [expr {$reference / 10.0}]]
    set thermal [expr {$boltzmann_over_charge * ($celsius + 273.15)}]
    return [expr {($top - $bottom) / ($thermal * log(10.0))}]
}

# Measure the Early voltage Id / gds, with gds taken between two drain voltages
proc char::early_voltage {drains currents low middle high} {
    set current [value_at $drains $currents $middle]
    set conductance [expr {([value_at $drains $currents $high] - [value_at $drains $currents $low]) / ($high - $low)}]
    if {!($current > 0)} {
        error "drain current [format %g $current] A at [format %g $middle] V is not positive"
    }
    if {!($conductance > 0)} {
        error "output conductance [format %g $conductance] S is not positive"
    }
    return [expr {$current / $conductance}]
}

# Find the input at which a falling output first passes a level
proc char::falling_crossing {xs ys level} {
    set last [expr {[llength $ys] - 1}]
    for {set index 1} {$index <= $last} {incr index} {
        set y0 [lindex $ys [expr {$index - 1}]]
        set y1 [lindex $ys $index]
        if {$y0 >= $level && $y1 < $level} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + ($x1 - $x0) * ($y0 - $level) / ($y0 - $y1)}]
        }
    }
    error "output never falls through [format %g $level] V"
}

# Turn the input ramp of one supply into the trip point of every probe
#
# The input must rise steadily from 0 V to the supply, and an output that
# comes back above VDD/2 after its fall fails: a stage that trips must stay
# tripped on a rising input.
proc char::trip_figures {text input probes supply what} {
    set columns [read_columns $text $what]
    set ramp [column $columns $input $what]
    set previous -Inf
    foreach value $ramp {
        if {$value < $previous - 1e-6} {
            error "$what: the input falls from $previous V to $value V"
        }
        set previous $value
    }
    if {abs([lindex $ramp 0]) > 0.001 || abs([lindex $ramp end] - $supply) > 0.001} {
        error "$what: the input ran from [lindex $ramp 0] V to [lindex $ramp end] V, not 0 V to $supply V"
    }
    set level [expr {$supply / 2.0}]
    set figures {}
    dict for {name vectors} $probes {
        dict for {figure vector} $vectors {
            set output [column $columns $vector $what]
            if {[catch {falling_crossing $ramp $output $level} value]} {
                error "$what $name $figure: $value"
            }
            foreach x $ramp y $output {
                if {$x > $value && $y > $level} {
                    error "$what $name $figure: the output comes back above [format %g $level] V at [format %.4f $x] V after falling at [format %.4f $value] V"
                }
            }
            dict set figures $name $figure $value
        }
    }
    return $figures
}

# Return the sample standard deviation of a list
proc char::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples are too few for a deviation"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "sample \"$value\" is not a finite number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Turn the drain sweep of one run into the Early voltage of every probe
proc char::early_figures {text probes drains step what} {
    set columns [read_columns $text $what]
    set sweep [column $columns v-sweep $what]
    lassign $drains low middle high
    set points [expr {round(($high - $low) / $step) + 1}]
    if {[llength $sweep] != $points || abs([lindex $sweep end] - $high) > $step / 2} {
        error "$what: the drain sweep stopped at [lindex $sweep end] V after [llength $sweep] of $points points"
    }
    set figures {}
    dict for {name vectors} $probes {
        dict for {figure vector} $vectors {
            if {[catch {early_voltage $sweep [column $columns $vector $what] $low $middle $high} value]} {
                error "$what $name $figure: $value"
            }
            dict set figures $name $figure $value
        }
    }
    return $figures
}

# Turn the threshold samples of every geometry into its deviation
proc char::mismatch_deviations {samples} {
    variable mismatch_seeds
    set figures {}
    dict for {name values} $samples {
        if {[llength $values] != $mismatch_seeds} {
            error "$name has [llength $values] of $mismatch_seeds mismatch samples"
        }
        if {[catch {deviation $values} value]} {
            error "$name: $value"
        }
        dict set figures $name sigma_vth $value
    }
    return $figures
}

# List the figures that a device role must have at a corner and temperature
#
# Without a corner and temperature only the role is checked.
proc char::figures {role {corner ""} {celsius ""}} {
    variable mismatch_corner
    variable mismatch_celsius
    set transistor {vth kp n ioff_1v2 ioff_0v42}
    switch -- $role {
        nmos {
            return [concat $transistor vgs_diode_200n vgs_diode_5u]
        }
        pmos {
            set figures [concat $transistor vgs_diode_200n vgs_diode_5u early_200n early_5u]
            if {$corner eq $mismatch_corner && $celsius ne "" && $celsius == $mismatch_celsius} {
                lappend figures sigma_vth
            }
            return $figures
        }
        native {
            return [concat $transistor vgs_200n vgs_5u id_vgs0]
        }
        mim {
            return cap
        }
        schmitt {
            return {trip_1v1 trip_1v2 trip_1v3}
        }
        nswitch - pswitch {
            return [concat $transistor vgs_diode_200n vgs_diode_5u]
        }
        nstarve - pstarve {
            return [concat $transistor [on_names]]
        }
    }
    error "unknown device role \"$role\""
}

# Tell a PMOS role from an NMOS one
proc char::is_pmos {role} {
    return [expr {$role in {pmos pswitch pstarve}}]
}

# Name the full-drive figures of a starving device, one pair per supply
proc char::on_names {} {
    variable on_supplies
    set names {}
    dict for {label supply} $on_supplies {
        lappend names id_on_$label g_on_$label
    }
    return $names
}

# Read the full-drive current and conductance of a starving device
#
# Its gate sits at a rail, so |Vgs| is the supply. The saturation curve
# gives the current at |Vds| 1.2 V and the linear curve the conductance at
# |Vds| 0.1 V, at each supply of the range.
proc char::on_figures {gates saturation linear linear_drain} {
    variable on_supplies
    set figures {}
    dict for {label supply} $on_supplies {
        set current [value_at $gates $saturation $supply]
        set conductance [expr {[value_at $gates $linear $supply] / $linear_drain}]
        if {!($current > 0) || !($conductance > 0)} {
            error "no current at full gate drive of [format %g $supply] V"
        }
        dict set figures id_on_$label $current
        dict set figures g_on_$label $conductance
    }
    return $figures
}

# Check that every expected figure is a finite number
proc char::check_table {table devices corners temperatures} {
    set missing {}
    foreach device $devices {
        set name [dict get $device name]
        foreach corner $corners {
            foreach celsius $temperatures {
                foreach figure [figures [dict get $device role] $corner $celsius] {
                    set path [list $name $corner $celsius $figure]
                    if {![dict exists $table {*}$path]} {
                        lappend missing $path
                        continue
                    }
                    set value [dict get $table {*}$path]
                    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                        lappend missing $path
                    }
                }
            }
        }
    }
    if {$missing ne ""} {
        set shown [join [lrange $missing 0 9] ", "]
        if {[llength $missing] > 10} {
            append shown " and [expr {[llength $missing] - 10}] more"
        }
        error "missing values: $shown"
    }
}

# Order temperatures by value and every other key by name
proc char::sorted_keys {level value} {
    if {$level == 2} {
        return [lsort -real [dict keys $value]]
    }
    return [lsort [dict keys $value]]
}

# Format the table as a Tcl dict with one line per temperature
proc char::format_table {table} {
    set lines {}
    foreach name [sorted_keys 0 $table] {
        lappend lines "    $name \{"
        set corners [dict get $table $name]
        foreach corner [sorted_keys 1 $corners] {
            lappend lines "        $corner \{"
            set temperatures [dict get $corners $corner]
            foreach celsius [sorted_keys 2 $temperatures] {
                set values [dict get $temperatures $celsius]
                set pairs {}
                foreach figure [lsort [dict keys $values]] {
                    lappend pairs $figure [format %.6g [dict get $values $figure]]
                }
                lappend lines "            $celsius \{$pairs\}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    return [join $lines \n]
}

# Expand a section of the kit library into its cards
#
# This follows the sign-off tool, which writes the cards out so that the
# passive corner can be swapped in at ss and ff.
proc char::kit_section {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp "^\\.lib $name\[ \t\]*\$" $line]
            continue
        }
        if {[string match .endl* $line]} {
            return $cards
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[kit_section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    error "no section $name in $path"
}

# Return the cards of a corner with its passive corner swapped in
proc char::passive_cards {library corner level} {
    set text [join [kit_section $library $corner] \n]
    if {[string first res_nom $text] < 0} {
        error "section $corner of sky130.lib.spice names no passive corner to replace"
    }
    return [string map [list res_nom res_$level cap_nom cap_$level res_typical__cap_typical res_${level}__cap_$level] $text]
}

# Return the model line of a corner, writing out its cards where a passive
# corner has to be swapped in
proc char::model_cards {library passives corner folder} {
    if {![dict exists $passives $corner]} {
        return ".lib \"$library\" $corner"
    }
    set path [file join $folder models.spice]
    set channel [open $path w]
    puts $channel [passive_cards $library $corner [dict get $passives $corner]]
    close $channel
    return ".include \"$path\""
}
