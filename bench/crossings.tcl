# CCO crossings of supply, process and passives

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]
source [file join $root lib riot measure.tcl]

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Read the options
set netlist [file join $root build extracted cco.spice]
set deck [file join $root views cco_sweep.sp]
set output ""
set supplies {1.1 1.2 1.3}
set temperatures {-40 27 125}
set processes {tt ss ff sf fs}
set jobs ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        -netlist { set netlist $value }
        -deck { set deck $value }
        -o { set output $value }
        -vdd { set supplies $value }
        -temp { set temperatures $value }
        -process { set processes $value }
        -j { set jobs $value }
        default {
            fail "usage: tclsh bench/crossings.tcl ?-netlist cco.spice? ?-deck cco_sweep.sp? ?-o table.txt? ?-vdd list? ?-temp list? ?-process list? ?-j jobs?"
        }
    }
}
foreach path [list $netlist $deck] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {$jobs eq ""} {
    set jobs [exec nproc]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-j takes a positive count of parallel runs, not \"$jobs\""
}

# List the cases: each process with its own passives, ss and ff also against the opposite ones
proc cases {processes} {
    set cases {}
    foreach process $processes {
        switch -- $process {
            ss { lappend cases {ss high} {ss low} }
            ff { lappend cases {ff low} {ff high} }
            default { lappend cases [list $process nominal] }
        }
    }
    return $cases
}

# Write the model cards of a process with a chosen passive corner
proc case_cards {process passives folder} {
    if {$passives eq "nominal"} {
        return [bench::model_cards $process $folder]
    }
    return [char::model_cards [bench::kit_library] [dict create $process $passives] $process $folder]
}

# Keep the bench body after its title and generated-by lines
set body {}
foreach line [split [bench::read_file $deck] \n] {
    if {[string match {\**} $line] && ![llength $body]} continue
    if {[string trim $line] in {.end ""}} continue
    lappend body $line
}

# Write one run folder for each case, supply and temperature
set scratch [bench::scratch crossings]
set runs {}
foreach case [cases $processes] {
    lassign $case process passives
    foreach supply $supplies {
        foreach temperature $temperatures {
            set key [list $process $passives $supply $temperature]
            set folder [file join $scratch [join $key _]]
            file mkdir $folder
            set lines [list ".param vdd=$supply" ".include \"[file normalize $netlist]\"" {*}$body]
            if {[catch {
                set cards [case_cards $process $passives $folder]
                bench::write_file [file join $folder deck.sp] [join [list "* cco_sweep crossing $key" $cards ".temp $temperature" {*}$lines .end] \n]\n
                bench::write_file [file join $folder .spiceinit] $bench::settings
            } message]} {
                fail $message
            }
            lappend runs [list $key $folder]
        }
    }
}

# Run every case
puts "crossings: [llength $runs] runs of [file tail $deck] on $netlist, $jobs at once"
set results [bench::run_all $runs $jobs crossings]

# Work out the linearity and the gain at both ends of each sweep
set rows {}
set failures 0
foreach run $runs {
    lassign $run key
    lassign [dict get $results $key] status log
    if {[catch {
        if {$status ne "ok"} {
            error "ngspice failed"
        }
        bench::check_log $log $key
        set points [riot::measure::sweep_points $log 9]
        set linearity [riot::measure::linearity $points]
        lassign [riot::measure::fit $points] offset slope
        set gains [lmap point [list [lindex $points 0] [lindex $points end]] {
            lassign $point current frequency
            expr {$frequency / ($offset + $slope * $current)}
        }]
        set row [format "%-3s %-7s %4s %4s %7.2f %7.3f %7.3f %9.4g" {*}$key $linearity {*}$gains [lindex $points 4 1]]
    } message]} {
        set row [format "%-3s %-7s %4s %4s failed: %s" {*}$key $message]
        incr failures
    }
    lappend rows $row
}

# Print and keep the table
set head "# process passives vdd temp linearity_pct low_end high_end f_1uA_Hz"
set table [join [list $head {*}$rows] \n]\n
puts -nonewline $table
if {$output ne ""} {
    bench::write_file $output $table
}
if {$failures} {
    fail "$failures of [llength $runs] runs failed"
}
