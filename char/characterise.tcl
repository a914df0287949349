# Device table for the sizer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here parse.tcl]

# Set the corners and bias points
set corners {tt ss ff sf fs}
set temperatures {-40 27 125}
set supply 1.2
set sweep_start -1.0
set sweep_stop 1.8
set sweep_step 0.002
set frequency 1e6
set passives {ss high ff low}
set drains {linear 0.1 saturation 1.2 leakage 0.42 native 0.3}
set overdrives {0.2 0.4}
set log_errors {^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|could not find a valid modelname|Unable to open|cannot open|singular matrix|^Undefined parameter}

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the options
set output [file join $root tech sky130_devices.tcl]
set jobs 2
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -o {
            set arguments [lassign $arguments output]
        }
        -j {
            set arguments [lassign $arguments jobs]
        }
        default {
            fail "usage: tclsh char/characterise.tcl ?-o table? ?-j runs?"
        }
    }
}
if {$output eq ""} {
    fail "-o needs a file name"
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    fail "-j takes 1 to 4 parallel ngspice runs, not \"$jobs\""
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $kit_library]} {
    fail "cannot read $kit_library"
}

# Load the geometries
proc load_devices {path} {
    return [source $path]
}
set devices [load_devices [file join $here devices.tcl]]
set names {}
foreach device $devices {
    foreach key {name model w l nf role} {
        if {![dict exists $device $key]} {
            fail "a device in char/devices.tcl has no $key: $device"
        }
    }
    if {[catch {char::figures [dict get $device role]} message]} {
        fail "char/devices.tcl: $message"
    }
    lappend names [dict get $device name]
}
if {[llength [lsort -unique $names]] != [llength $names]} {
    fail "char/devices.tcl repeats a device name"
}
puts "characterise: [llength $devices] geometries, [llength $corners] corners, [llength $temperatures] temperatures, $jobs parallel runs"

# Write the model cards of a corner
proc model_cards {corner folder} {
    global kit_library passives
    return [char::model_cards $kit_library $passives $corner $folder]
}

# Write the deck of one corner and temperature
#
# PMOS sources sit at the rail and their gates follow rail minus the sweep,
# so one sweep gives |Vgs| for both polarities. Each probe records the sign
# that turns the sense current into the normal drain current.
proc write_deck {folder corner celsius} {
    global devices supply sweep_start sweep_stop sweep_step frequency drains
    set lines [list "* riot-char devices at $corner and $celsius C" [model_cards $corner $folder] ".temp $celsius"]
    lappend lines "Vgate gate 0 0" "Vrail rail 0 $supply" "Egate pgate 0 rail gate 1"
    set probes {}
    set capacitors {}
    set index 0
    foreach device $devices {
        incr index
        dict with device {
            set size "w=$w l=$l"
            if {$role eq "mim"} {
                lappend lines "Vcap_$index cap_$index 0 dc 0 ac 1" "Xcap_$index cap_$index 0 $model $size"
                lappend capacitors $index
                dict set probes $name cap [list cap_$index 1]
                continue
            }
            append size " nf=$nf"
            set circuits [list linear saturation leakage [expr {$role eq "native" ? "native" : "diode"}]]
            foreach circuit $circuits {
                set node ${circuit}_$index
                set source V${circuit}_$index
                if {$role eq "pmos"} {
                    set gate pgate
                    set rail rail
                } else {
                    set gate gate
                    set rail 0
                }
                if {$circuit eq "diode"} {
                    lappend lines "$source $gate $node 0" "X${circuit}_$index $node $node $rail $rail $model $size"
                    set sign [expr {$role eq "pmos" ? -1 : 1}]
                } else {
                    set bias [dict get $drains $circuit]
                    if {$role eq "pmos"} {
                        lappend lines "$source $node rail -$bias"
                        set sign 1
                    } else {
                        lappend lines "$source $node 0 $bias"
                        set sign -1
                    }
                    lappend lines "X${circuit}_$index $node $gate $rail $rail $model $size"
                }
                dict set probes $name $circuit [list i([string tolower $source]) $sign]
            }
        }
    }

    # Add the control block
    lappend lines .control "dc Vgate $sweep_start $sweep_stop $sweep_step" "set wr_singlescale" "set wr_vecnames"
    set vectors {}
    dict for {name circuits} $probes {
        dict for {circuit probe} $circuits {
            if {$circuit ne "cap"} {
                lappend vectors [lindex $probe 0]
            }
        }
    }
    lappend lines "wrdata [file join $folder dc.txt] $vectors"
    if {$capacitors ne ""} {
        lappend lines "ac lin 1 $frequency $frequency"
        foreach index $capacitors {
            lappend lines "let cap_$index = real(-imag(i(vcap_$index))/(2*pi*frequency))"
        }
        lappend lines "wrdata [file join $folder ac.txt] [lmap index $capacitors {string cat cap_$index}]"
    }
    lappend lines .endc .end

    write_file [file join $folder deck.sp] [join $lines \n]\n
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    return $probes
}

# Turn the curves of one run into figures
proc measure {folder corner celsius probes} {
    global devices sweep_start sweep_stop sweep_step overdrives
    set what "$corner [format %g $celsius] C"
    set columns [char::read_columns [read_file [file join $folder dc.txt]] "$what dc.txt"]
    set gates [char::column $columns v-sweep "$what dc.txt"]
    set points [expr {round(($sweep_stop - $sweep_start) / $sweep_step) + 1}]
    if {[llength $gates] != $points || abs([lindex $gates end] - $sweep_stop) > $sweep_step / 2} {
        error "$what: the sweep stopped at [lindex $gates end] V after [llength $gates] of $points points"
    }
    set capacitance {}
    foreach device $devices {
        if {[dict get $device role] eq "mim"} {
            set capacitance [char::read_columns [read_file [file join $folder ac.txt]] "$what ac.txt"]
            break
        }
    }

    set figures {}
    foreach device $devices {
        dict with device {
            set probe [dict get $probes $name]
            if {$role eq "mim"} {
                lassign [dict get $probe cap] vector
                dict set figures $name cap [lindex [char::column $capacitance $vector "$what ac.txt"] 0]
                continue
            }
            set curves {}
            dict for {circuit sense} $probe {
                lassign $sense vector sign
                dict set curves $circuit [lmap current [char::column $columns $vector "$what dc.txt"] {expr {$sign * $current}}]
            }
            if {[catch {
                set vth [char::threshold $gates [dict get $curves linear] $w $l]
                dict set figures $name vth $vth
                dict set figures $name n [char::slope_factor $gates [dict get $curves linear] $w $l $celsius]
                lassign $overdrives low high
                dict set figures $name kp [char::current_factor $gates [dict get $curves saturation] $w $l [expr {$vth + $low}] [expr {$vth + $high}]]
                dict set figures $name ioff_1v2 [expr {abs([char::value_at $gates [dict get $curves saturation] 0.0])}]
                dict set figures $name ioff_0v42 [expr {abs([char::value_at $gates [dict get $curves leakage] 0.0])}]
                if {$role eq "native"} {
                    dict set figures $name vgs_200n [char::crossing $gates [dict get $curves native] 200e-9]
                    dict set figures $name vgs_5u [char::crossing $gates [dict get $curves native] 5e-6]
                    dict set figures $name id_vgs0 [char::value_at $gates [dict get $curves native] 0.0]
                } else {
                    dict set figures $name vgs_diode_200n [char::crossing $gates [dict get $curves diode] 200e-9]
                    dict set figures $name vgs_diode_5u [char::crossing $gates [dict get $curves diode] 5e-6]
                }
            } message]} {
                error "$what $name: $message"
            }
        }
    }
    return $figures
}

# Prepare one run folder per corner and temperature
set scratch /tmp/riot-char-[pid]
file delete -force $scratch
file mkdir $scratch
set queue {}
foreach corner $corners {
    foreach celsius $temperatures {
        set folder [file join $scratch ${corner}_$celsius]
        file mkdir $folder
        if {[catch {write_deck $folder $corner $celsius} probes($corner,$celsius)]} {
            fail "cannot write the deck of $corner [format %g $celsius] C: $probes($corner,$celsius)"
        }
        lappend queue [list $corner $celsius $folder]
    }
}
set total [llength $queue]
set running 0
set finished 0
set failures {}
set started [clock milliseconds]

# Start runs until the limit is reached
proc launch {} {
    global queue running jobs env failures
    while {$running < $jobs && [llength $queue] && $failures eq ""} {
        set queue [lassign $queue run]
        lassign $run corner celsius folder
        set env(SPICE_USERINIT_DIR) $folder
        set home [pwd]
        cd $folder
        set opened [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
        cd $home
        if {$opened} {
            lappend failures "$corner [format %g $celsius] C: cannot start ngspice ($channel)"
            break
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $run $channel [clock milliseconds]]
        set ::output_of($channel) ""
        incr running
        puts "characterise: $corner [format %g $celsius] C started"
    }
    if {$running == 0} {
        set ::done 1
    }
}

# Collect a finished run and check its log
proc collect {run channel begun} {
    global running finished total failures log_errors
    append ::output_of($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    lassign $run corner celsius folder
    set problems {}
    if {[catch {close $channel} message]} {
        lappend problems "ngspice exited with an error ([lindex [split $message \n] end])"
    }
    set log $::output_of($channel)
    unset ::output_of($channel)
    write_file [file join $folder ngspice.log] $log
    foreach line [split $log \n] {
        if {[regexp $log_errors $line]} {
            lappend problems [string trim [string range $line 0 160]]
        }
    }
    incr running -1
    incr finished
    set seconds [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]]
    if {$problems ne ""} {
        lappend failures "$corner [format %g $celsius] C: [join [lrange $problems 0 2] {; }] (see [file join $folder ngspice.log])"
        puts "characterise: $corner [format %g $celsius] C failed after $seconds s"
    } else {
        puts "characterise: $corner [format %g $celsius] C done in $seconds s ($finished of $total)"
    }
    launch
}

# Run ngspice
launch
if {![info exists done]} {
    vwait done
}
if {$failures ne ""} {
    fail "ngspice failed, the table was not written\n  [join $failures "\n  "]"
}
puts "characterise: simulations took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# Measure every run
set table {}
foreach corner $corners {
    foreach celsius $temperatures {
        if {[catch {measure [file join $scratch ${corner}_$celsius] $corner $celsius $probes($corner,$celsius)} figures]} {
            fail "$figures; the table was not written, runs are kept in $scratch"
        }
        dict for {name values} $figures {
            dict set table $name $corner $celsius $values
        }
    }
}
if {[catch {char::check_table $table $devices $corners $temperatures} message]} {
    fail "$message; the table was not written"
}

# Write the table
set header {
# Generated by tclsh char/characterise.tcl; do not edit
#
# Keys are geometry (char/devices.tcl), corner, temperature in C, figure.
# Values are in SI units. Every run is at VDD 1.2 V with source and body at
# the rail. The ss corner takes resistors and capacitors high, ff takes them
# low, and tt, sf and fs keep them nominal. Magnitudes are given for PMOS.
#
# vth             |Vgs| where |Id| = 100 nA * W/L, at |Vds| 0.1 V
# kp              2 * L/W * (slope of sqrt|Id| against |Vgs|)^2 between
#                 |Vgs| = vth + 0.2 V and vth + 0.4 V, at |Vds| 1.2 V (A/V^2)
# n               |Vgs| step from 1 nA to 10 nA * W/L over kT/q * ln 10,
#                 at |Vds| 0.1 V
# ioff_1v2        |Id| at Vgs 0 and |Vds| 1.2 V (the native is on there)
# ioff_0v42       |Id| at Vgs 0 and |Vds| 0.42 V
#                 Both include the default gmin of 1 pS across the drain
#                 junction, a floor of 0.42 pA and 1.2 pA.
# vgs_diode_200n  |Vgs| of the diode-connected device at 200 nA
# vgs_diode_5u    |Vgs| of the diode-connected device at 5 uA
# vgs_200n        native Vgs at 200 nA and Vds 0.3 V (can be negative)
# vgs_5u          native Vgs at 5 uA and Vds 0.3 V
# id_vgs0         native Id at Vgs 0 and Vds 0.3 V
# cap             MIM capacitance from an AC run at 1 MHz (F)
}
set text [string trimleft $header \n]
append text "\nset sky130_devices \{\n[char::format_table $table]\n\}\n"
if {[catch {write_file $output $text} message]} {
    fail "cannot write $output: $message"
}
file delete -force $scratch
puts "characterise: wrote $output ([dict size $table] geometries) in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
