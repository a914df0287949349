# Readout sizing: the count of clock periods M and the resolution
namespace eval riot::readout {
    variable settings {
        sigma           0.03
        sigma_room      3
        timeout         4
        match           2e-5
        passives        {nominal tt high ss low ff}
    }
    variable table_path ""
    variable table {}
}

proc riot::readout::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Predict both frequencies at one crossing of process, passives, supply and temperature
#
# Passive is nominal, high or low. Returns the CCO frequency at the current
# and the clock frequency, in Hz.
proc riot::readout::frequencies {cco_sizes ring_sizes spec process passive vdd temperature current} {
    set passives [setting passives]
    if {![dict exists $passives $passive]} {
        return -code error "readout: unknown passive corner '$passive'; use [join [dict keys $passives] {, }]"
    }
    set table_corner [dict get $passives $passive]
    set cco [riot::cco::predict $cco_sizes $spec $process $temperature $current $vdd $table_corner]
    set clock [riot::ring::predict $ring_sizes $process $temperature $vdd $table_corner]
    return [list $cco $clock]
}

# Read the measured count table and check every entry
#
# The table is tech/count_table.tcl unless table_path names another file.
# A missing file, an entry without its four figures or a figure that is not
# a positive number stops the sizer: M must never rest on a half-read table.
proc riot::readout::load_table {{path ""}} {
    variable table_path
    variable table
    if {$path eq ""} {
        set path $table_path
    }
    if {$path eq ""} {
        set path [file join $riot::root tech count_table.tcl]
    }
    if {![file readable $path]} {
        return -code error "count table: cannot read $path; run make count-table"
    }
    if {[catch {apply {{path} {source $path; return $count_table}} $path} loaded]} {
        return -code error "count table: $path does not set count_table ($loaded)"
    }
    set figures {cco_hz clock_hz cco_predicted_hz clock_predicted_hz}
    set points 0
    if {[catch {
        dict for {vdd processes} $loaded {
            dict for {process passives} $processes {
                dict for {passive temperatures} $passives {
                    dict for {temperature entry} $temperatures {
                        foreach figure $figures {
                            set value [dict get $entry $figure]
                            if {![string is double -strict $value] || !($value > 0)} {
                                error "$figure is '$value' at $vdd V, $process, $passive, $temperature C"
                            }
                        }
                        incr points
                    }
                }
            }
        }
    } message]} {
        return -code error "count table: $path is garbled: $message"
    }
    if {!$points} {
        return -code error "count table: $path holds no crossing"
    }
    set table $loaded
    return $table
}

# Return the table, read on first use
proc riot::readout::table {} {
    variable table
    if {![dict size $table]} {
        load_table
    }
    return $table
}

# Return the measured error of the count f_cco / f_clk at one crossing
#
# The table keeps the predictions it was measured against. When they are not
# the sizer's present ones, the entry belongs to another sizing and the
# answer is empty.
proc riot::readout::measured_error {table vdd process passive temperature cco clock} {
    set key [list [riot::views::number $vdd] $process $passive $temperature]
    if {![dict exists $table {*}$key]} {
        return ""
    }
    set entry [dict get $table {*}$key]
    set match [setting match]
    if {abs([dict get $entry cco_predicted_hz] / $cco - 1.0) > $match
            || abs([dict get $entry clock_predicted_hz] / $clock - 1.0) > $match} {
        return ""
    }
    set measured [expr {double([dict get $entry cco_hz]) / [dict get $entry clock_hz]}]
    return [expr {$measured / ($cco / $clock) - 1.0}]
}

# Return the largest error of the count over the whole table
proc riot::readout::largest_error {table} {
    set largest 0.0
    dict for {vdd processes} $table {
        dict for {process passives} $processes {
            dict for {passive temperatures} $passives {
                dict for {temperature entry} $temperatures {
                    set measured [expr {double([dict get $entry cco_hz]) / [dict get $entry clock_hz]}]
                    set predicted [expr {[dict get $entry cco_predicted_hz] / [dict get $entry clock_predicted_hz]}]
                    set largest [expr {max($largest, abs($measured / $predicted - 1.0))}]
                }
            }
        }
    }
    return $largest
}

# Return the greatest count one clock period can give that still reads below full scale
#
# The word is the real-valued count rounded down or up, so M times the bound
# must stay at or below 2^W - 2 for the word to stay under 2^W - 1.
proc riot::readout::periods {bound width} {
    if {![string is double -strict $bound] || !($bound > 0) || $bound == Inf} {
        return -code error "readout: the count bound must be positive, not '$bound'"
    }
    set ceiling [expr {(2 ** $width) - 2}]
    return [expr {int(floor($ceiling / $bound + 1e-12))}]
}

# Pick the row with the greatest value of one key, the first of equals
proc riot::readout::greatest {rows key} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# Pick the row with the least value of one key, the first of equals
proc riot::readout::least {rows key} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [dict get $row $key] < [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# Predict the count per clock period at every crossing, with its bound
#
# Each row holds the predicted counts at both ends of the range and at the
# grid point next to each end, the measured error of the 5 uA count and its
# bound with room for 3 sigma of CCO mismatch. Stale is set when the table
# does not match this sizing; its largest error then stands at every point.
proc riot::readout::crossings {cco_sizes ring_sizes spec table} {
    lassign [dict get $spec input_current] low high
    set grid [riot::measure::grid $low $high 9]
    set currents [list $low [lindex $grid 1] [lindex $grid end-1] $high]
    set room [expr {1.0 + [setting sigma_room] * [setting sigma]}]
    set rows {}
    set stale 0
    foreach vdd [riot::cco::supplies $spec] {
        foreach process [dict get $spec corners] {
            foreach passive [dict keys [setting passives]] {
                foreach temperature [dict get $spec temperatures] {
                    set counts {}
                    foreach current $currents {
                        lassign [frequencies $cco_sizes $ring_sizes $spec $process $passive $vdd $temperature $current] cco clock
                        lappend counts [expr {$cco / $clock}]
                    }
                    set error [measured_error $table $vdd $process $passive $temperature $cco $clock]
                    if {$error eq ""} {
                        set stale 1
                    }
                    lappend rows [dict create vdd $vdd process $process passive $passive temperature $temperature \
                        low [lindex $counts 0] low_next [lindex $counts 1] high_next [lindex $counts 2] high [lindex $counts 3] \
                        error $error]
                }
            }
        }
    }
    set fallback [largest_error $table]
    set bounded {}
    foreach row $rows {
        set error [dict get $row error]
        set margin [expr {$stale ? $fallback : abs($error)}]
        dict set row bound [expr {[dict get $row high] * (1.0 + $margin) * $room}]
        lappend bounded $row
    }
    return [list $bounded $stale $fallback]
}

# Choose M for the spec's count width and work out the counts and resolution
proc riot::readout::size {cco_sizes ring_sizes spec} {
    lassign [crossings $cco_sizes $ring_sizes $spec [table]] rows stale fallback
    set width [dict get $spec count_width]
    set largest [greatest $rows bound]
    set bound [dict get $largest bound]
    set periods [periods $bound $width]
    if {$periods < 1} {
        set needed $width
        while {[periods $bound $needed] < 1} {
            incr needed
        }
        return -code error -errorcode {RIOT SPEC count_width} [format \
            "count_width: %d bits read at most %d below full scale, but one clock period at the top of the range can count up to %.1f (%s, passives %s, %s V, %s C, with 3 sigma of mismatch and the measured error); give at least %d bits" \
            $width [expr {(2 ** $width) - 2}] $bound [dict get $largest process] [dict get $largest passive] \
            [riot::views::number [dict get $largest vdd]] [dict get $largest temperature] $needed]
    }
    return [dict create width $width periods $periods timeout [setting timeout] rows $rows stale $stale fallback $fallback]
}

# Return the resolution in amperes per LSB at both ends of the range
proc riot::readout::resolution {row spec periods} {
    lassign [dict get $spec input_current] low high
    set grid [riot::measure::grid $low $high 9]
    set low_step [expr {([lindex $grid 1] - $low) / ($periods * ([dict get $row low_next] - [dict get $row low]))}]
    set high_step [expr {($high - [lindex $grid end-1]) / ($periods * ([dict get $row high] - [dict get $row high_next]))}]
    return [list $low_step $high_step]
}

# Name a crossing as the report prints it
proc riot::readout::where {row} {
    return [format "%s, passives %s, %s V, %s C" [dict get $row process] [dict get $row passive] \
        [riot::views::number [dict get $row vdd]] [dict get $row temperature]]
}

# Write the readout's sizes beside the netlists
proc riot::readout::report {readout spec specName} {
    set periods [dict get $readout periods]
    set width [dict get $readout width]
    set rows [dict get $readout rows]
    set lines [list [riot::views::stamp # $specName] "# Readout: count width, clock periods a window and the counts they give" ""]
    lappend lines [format "%-14s %d" count_width $width]
    lappend lines [format "%-14s %d" periods $periods]
    lappend lines [format "%-14s %d clock periods after the gate closes, for DONE when the CCO has stopped" timeout [dict get $readout timeout]]
    lappend lines [format "%-14s %d (the word must stay below it)" full_scale [expr {(2 ** $width) - 1}]]
    lappend lines [format "%-14s %.1f %% of the count, %d sigma of the CCO mismatch row's limit" mismatch_room \
        [expr {100.0 * [setting sigma_room] * [setting sigma]}] [setting sigma_room]]
    if {[dict get $readout stale]} {
        lappend lines [format "%-14s %.1f %% at every crossing, the largest of the count table, which was measured on another sizing" \
            error_room [expr {100.0 * [dict get $readout fallback]}]]
    } else {
        lappend lines [format "%-14s the count table's measured error at each crossing (tech/count_table.tcl)" error_room]
    }

    # Name the extremes of the window count at 5 uA
    set largest [greatest $rows bound]
    set predicted [greatest $rows high]
    set least [least $rows high]
    lappend lines [format "%-14s %.1f bound (%s), %.1f predicted there" largest_5u \
        [expr {$periods * [dict get $largest bound]}] [where $largest] [expr {$periods * [dict get $largest high]}]]
    lappend lines [format "%-14s %.1f predicted (%s)" greatest_5u [expr {$periods * [dict get $predicted high]}] [where $predicted]]
    lappend lines [format "%-14s %.1f predicted (%s)" least_5u [expr {$periods * [dict get $least high]}] [where $least]]
    if {![dict get $readout stale]} {
        set measured {}
        foreach row $rows {
            lappend measured [dict replace $row high [expr {[dict get $row high] * (1.0 + [dict get $row error])}]]
        }
        set top [greatest $measured high]
        set bottom [least $measured high]
        lappend lines [format "%-14s %.1f (%s) to %.1f (%s)" measured_5u \
            [expr {$periods * [dict get $bottom high]}] [where $bottom] [expr {$periods * [dict get $top high]}] [where $top]]
    }
    set lowest [least $rows low]
    lassign [resolution $lowest $spec $periods] low_step high_step
    lappend lines [format "%-14s %.2f predicted (%s)" least_200n [expr {$periods * [dict get $lowest low]}] [where $lowest]]
    lappend lines [format "%-14s %.1f nA per LSB at 200 nA, %.1f nA per LSB at 5 uA (%s)" coarsest \
        [expr {1e9 * $low_step}] [expr {1e9 * $high_step}] [where $lowest]]

    # List the window counts at each corner with its own passives
    lappend lines "" "# supply corner temp: window count at 5 uA predicted, its measured error and bound;"
    lappend lines "# window count at 200 nA; resolution at 200 nA and at 5 uA in nA per LSB"
    set own {tt nominal ss high ff low sf nominal fs nominal}
    foreach row $rows {
        set process [dict get $row process]
        if {![dict exists $own $process] || [dict get $own $process] ne [dict get $row passive]} continue
        set error [dict get $row error]
        set error [expr {$error eq "" ? "   --  " : [format "%+6.2f%%" [expr {100.0 * $error}]]}]
        lassign [resolution $row $spec $periods] low_step high_step
        lappend lines [format "%.1f %-3s %4s %7.1f %s %7.1f %7.2f %6.1f %6.1f" [dict get $row vdd] $process \
            [dict get $row temperature] [expr {$periods * [dict get $row high]}] $error \
            [expr {$periods * [dict get $row bound]}] [expr {$periods * [dict get $row low]}] \
            [expr {1e9 * $low_step}] [expr {1e9 * $high_step}]]
    }
    return [join $lines \n]\n
}
