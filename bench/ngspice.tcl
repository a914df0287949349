# ngspice runs for the benches

source [file join [file dirname [file dirname [file normalize [info script]]]] char parse.tcl]

namespace eval bench {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable passives {ss high ff low}
    variable log_errors {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|no such vector|is not available or has zero length|could not find a valid modelname|Unable to open|cannot open|singular matrix|^Undefined parameter}
    variable settings "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n"
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take the parallel run count from RIOT_JOBS
proc bench::jobs {} {
    global env
    set jobs 2
    if {[info exists env(RIOT_JOBS)] && $env(RIOT_JOBS) ne ""} {
        set jobs $env(RIOT_JOBS)
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
        error "RIOT_JOBS takes 1 to 4 parallel ngspice runs, not \"$jobs\""
    }
    return $jobs
}

# Find the combined kit library
proc bench::kit_library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Make an empty scratch folder for one bench
proc bench::scratch {name} {
    set folder /tmp/riot-sim-$name-[pid]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Write the model cards of a corner, with the passive corner at ss and ff
proc bench::model_cards {corner folder} {
    variable passives
    set library [kit_library]
    if {$corner ni {tt ss ff sf fs}} {
        error "unknown corner \"$corner\""
    }
    return [char::model_cards $library $passives $corner $folder]
}

# Write a deck and the ngspice settings into a run folder
proc bench::write_deck {folder title corner temperature lines} {
    variable settings
    file mkdir $folder
    set deck [list "* $title" [model_cards $corner $folder] ".temp $temperature" {*}$lines .end]
    write_file [file join $folder deck.sp] [join $deck \n]\n
    write_file [file join $folder .spiceinit] $settings
}

# Raise an error on the first ngspice error line of a log
proc bench::check_log {text what} {
    variable log_errors
    foreach line [split $text \n] {
        if {[regexp $log_errors $line]} {
            error "$what: ngspice reported \"[string trim [string range $line 0 160]]\""
        }
    }
}

# Read name = value lines, failing on a missing, repeated or non-numeric value
proc bench::values {text names what} {
    variable number
    check_log $text $what
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[lsearch -exact [string tolower $names] $name] < 0} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$what: $name is printed twice"
        }
        set value [string trim $value]
        if {$value eq ""} {
            error "$what: $name has no value"
        }
        if {![regexp $number $value]} {
            error "$what: $name = \"[string range $value 0 60]\" is not a number"
        }
        dict set found $name [expr {double($value)}]
    }

    # Return the values in the order asked
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "$what: no value for $name"
        }
        dict set result $name [dict get $found $key]
    }
    return $result
}

# Run ngspice in each folder, at most jobs at once
#
# Each run is a pair of key and folder. The result maps every key to a pair
# of status (ok or failed) and the log, or the reason when it did not start.
proc bench::run_all {runs jobs label} {
    variable pool
    array unset pool
    set pool(queue) $runs
    set pool(jobs) $jobs
    set pool(running) 0
    set pool(finished) 0
    set pool(total) [llength $runs]
    set pool(results) {}
    set pool(label) $label
    set pool(done) 0
    launch
    if {!$pool(done)} {
        vwait bench::pool(done)
    }
    return $pool(results)
}

# Start queued runs up to the limit
proc bench::launch {} {
    variable pool
    global env
    while {$pool(running) < $pool(jobs) && [llength $pool(queue)]} {
        set pool(queue) [lassign $pool(queue) run]
        lassign $run key folder
        set env(SPICE_USERINIT_DIR) $folder
        set home [pwd]
        cd $folder
        set opened [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
        cd $home
        if {$opened} {
            dict set pool(results) $key [list failed "cannot start ngspice: $channel"]
            incr pool(finished)
            continue
        }
        fconfigure $channel -blocking 0
        set pool(log,$channel) ""
        fileevent $channel readable [list bench::collect $key $folder $channel [clock milliseconds]]
        incr pool(running)
        puts "$pool(label): $key started"
    }
    if {$pool(running) == 0 && ![llength $pool(queue)]} {
        set pool(done) 1
    }
}

# Collect a finished run and keep its log
proc bench::collect {key folder channel begun} {
    variable pool
    append pool(log,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    set log $pool(log,$channel)
    unset pool(log,$channel)
    if {[catch {close $channel} message]} {
        set status failed
        append log "\nError: ngspice exited with an error ([lindex [split $message \n] end])\n"
    }
    write_file [file join $folder ngspice.log] $log
    dict set pool(results) $key [list $status $log]
    incr pool(running) -1
    incr pool(finished)
    set seconds [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]]
    puts "$pool(label): $key finished in $seconds s ($pool(finished) of $pool(total))"
    launch
}
