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
set early_drains {0.4 0.5 0.6}
set early_step 0.05
set early_currents {200n 200e-9 5u 5e-6}
set trip_supplies {1v1 1.1 1v2 1.2 1v3 1.3}
set trip_ramp 100e-6
set trip_step 20e-9
set log_errors {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|could not find a valid modelname|Unable to open|cannot open|singular matrix|^Undefined parameter}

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
set batches {}
set pmos_devices {}
set schmitt_devices {}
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
    if {[dict get $device role] eq "schmitt"} {
        foreach key {pmos_model feedback} {
            if {![dict exists $device $key]} {
                fail "the Schmitt stage [dict get $device name] in char/devices.tcl has no $key"
            }
        }
        lappend schmitt_devices $device
        continue
    }
    set batch [expr {[dict exists $device batch] ? [dict get $device batch] : 1}]
    if {![string is integer -strict $batch] || $batch < 1} {
        fail "char/devices.tcl: [dict get $device name] has batch \"$batch\", not a positive integer"
    }
    dict lappend batches $batch $device
    if {[dict get $device role] eq "pmos"} {
        lappend pmos_devices $device
    }
}
if {[llength [lsort -unique $names]] != [llength $names]} {
    fail "char/devices.tcl repeats a device name"
}
set batches [lsort -integer -stride 2 -index 0 $batches]
puts "characterise: [llength $devices] geometries in [expr {[llength $batches] / 2}] batches and [llength $schmitt_devices] Schmitt stages, [llength $corners] corners, [llength $temperatures] temperatures, $char::mismatch_seeds mismatch seeds, $jobs parallel runs"

# Write the model cards of a corner
proc model_cards {corner folder} {
    global kit_library passives
    return [char::model_cards $kit_library $passives $corner $folder]
}

# Write the deck of one corner, temperature and batch
#
# PMOS sources sit at the rail and their gates follow rail minus the sweep,
# so one sweep gives |Vgs| for both polarities. Each probe records the sign
# that turns the sense current into the normal drain current.
proc write_deck {folder corner celsius devices title} {
    global supply sweep_start sweep_stop sweep_step frequency drains
    set lines [list "* $title" [model_cards $corner $folder] ".temp $celsius"]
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
            if {$role in {nstarve pstarve}} {
                set circuits [lrange $circuits 0 2]
            }
            foreach circuit $circuits {
                set node ${circuit}_$index
                set source V${circuit}_$index
                if {[char::is_pmos $role]} {
                    set gate pgate
                    set rail rail
                } else {
                    set gate gate
                    set rail 0
                }
                if {$circuit eq "diode"} {
                    lappend lines "$source $gate $node 0" "X${circuit}_$index $node $node $rail $rail $model $size"
                    set sign [expr {[char::is_pmos $role] ? -1 : 1}]
                } else {
                    set bias [dict get $drains $circuit]
                    if {[char::is_pmos $role]} {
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
    write_settings $folder
    return $probes
}

# Write the settings that every run reads
proc write_settings {folder} {
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Write the output conductance deck of one corner and temperature
#
# A diode-connected copy carrying the bias current sets each gate, so the
# output device sits at its own vgs_diode figure while its drain steps
# through the sweep.
proc write_early_deck {folder corner celsius devices} {
    global supply early_drains early_step early_currents
    set lines [list "* riot-char output conductance at $corner and $celsius C" [model_cards $corner $folder] ".temp $celsius"]
    lappend lines "Vrail rail 0 $supply" "Vdrain rail out [lindex $early_drains 1]"
    set probes {}
    set index 0
    foreach device $devices {
        incr index
        dict with device {
            foreach {label current} $early_currents {
                set suffix ${label}_$index
                lappend lines "Ibias_$suffix gate_$suffix 0 $current" \
                    "Xdiode_$suffix gate_$suffix gate_$suffix rail rail $model w=$w l=$l nf=$nf" \
                    "Xout_$suffix drain_$suffix gate_$suffix rail rail $model w=$w l=$l nf=$nf" \
                    "Vout_$suffix drain_$suffix out 0"
                dict set probes $name early_$label i(vout_$suffix)
            }
        }
    }

    # Add the control block
    set vectors {}
    dict for {name figures} $probes {
        lappend vectors {*}[dict values $figures]
    }
    lappend lines .control "dc Vdrain [lindex $early_drains 0] [lindex $early_drains end] $early_step" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata [file join $folder early.txt] $vectors" .endc .end
    write_file [file join $folder deck.sp] [join $lines \n]\n
    write_settings $folder
    return $probes
}

# Write the trip point deck of one corner and temperature
#
# Each supply has its own input and rail, and each input ramps from 0 V to
# the supply in 100 us, far slower than the CCO's slowest ramp. A DC sweep is
# no use here: its continuation jumps between the stage's two stable states
# where the PMOS is slow, and read V+ up to 0.16 V low.
proc write_trip_deck {folder corner celsius devices} {
    global trip_supplies trip_ramp trip_step
    set lines [list "* riot-char Schmitt trip points at $corner and $celsius C" [model_cards $corner $folder] ".temp $celsius"]
    set probes {}
    dict for {label supply} $trip_supplies {
        lappend lines "Vrail_$label rail_$label 0 $supply" "Vin_$label in_$label 0 pwl(0 0 $trip_ramp $supply)"
        set index 0
        foreach device $devices {
            incr index
            dict with device {
                set suffix ${label}_$index
                set size "l=$l nf=$nf"
                lappend lines \
                    "Xupper_$suffix out_$suffix in_$label stack_$suffix 0 $model w=$w $size" \
                    "Xlower_$suffix stack_$suffix in_$label 0 0 $model w=$w $size" \
                    "Xfeedback_$suffix rail_$label out_$suffix stack_$suffix 0 $model w=$feedback $size" \
                    "Xpull_$suffix out_$suffix in_$label rail_$label rail_$label $pmos_model w=$w $size" \
                    "Xload_n_$suffix load_$suffix out_$suffix 0 0 $model w=$w $size" \
                    "Xload_p_$suffix load_$suffix out_$suffix rail_$label rail_$label $pmos_model w=$w $size"
                dict set probes $label $name trip_$label v(out_$suffix)
            }
        }
    }

    # Add the control block
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "tran $trip_step $trip_ramp 0 $trip_step"
    dict for {label supply} $trip_supplies {
        set vectors [list v(in_$label)]
        dict for {name figures} [dict get $probes $label] {
            lappend vectors {*}[dict values $figures]
        }
        lappend lines "wrdata [file join $folder trip_$label.txt] $vectors"
    }
    lappend lines .endc .end
    write_file [file join $folder deck.sp] [join $lines \n]\n
    write_settings $folder
    return $probes
}

# Write the mismatch circuit with the threshold probe of every PMOS
#
# The cards of the kit's mismatch section are written out once, because
# ngspice takes several seconds to read a section through .lib and every
# seed reads the circuit again.
proc write_mismatch_circuit {path devices} {
    global kit_library supply drains
    set models [file join [file dirname $path] mismatch_models.spice]
    write_file $models [join [char::kit_section $kit_library ${char::mismatch_corner}_mm] \n]\n
    set lines [list "* riot-char mismatch sample" ".include \"$models\"" ".temp $char::mismatch_celsius"]
    lappend lines "Vgate gate 0 0" "Vrail rail 0 $supply" "Egate pgate 0 rail gate 1"
    set probes {}
    set index 0
    foreach device $devices {
        incr index
        dict with device {
            lappend lines "Vlinear_$index linear_$index rail -[dict get $drains linear]" \
                "Xlinear_$index linear_$index pgate rail rail $model w=$w l=$l nf=$nf"
            dict set probes $name i(vlinear_$index)
        }
    }
    lappend lines .end
    write_file $path [join $lines \n]\n
    return $probes
}

# Write the deck of one mismatch seed
#
# The seed is set before the circuit is read, because the kit draws its
# mismatch when the subcircuits are expanded. ngspice reads rndseed only at
# start-up and in setseed, so setseed follows the set.
proc write_mismatch_deck {folder seed circuit probes} {
    global sweep_start sweep_stop sweep_step
    set lines [list "* riot-char mismatch seed $seed" .control "set rndseed=$seed" setseed "source $circuit"]
    lappend lines "dc Vgate $sweep_start $sweep_stop $sweep_step" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata [file join $folder dc.txt] [dict values $probes]" .endc .end
    write_file [file join $folder deck.sp] [join $lines \n]\n
    write_settings $folder
}

# Read the gate sweep of a run, checking that it is complete
proc read_sweep {folder file what} {
    global sweep_start sweep_stop sweep_step
    set columns [char::read_columns [read_file [file join $folder $file]] "$what $file"]
    set gates [char::column $columns v-sweep "$what $file"]
    set points [expr {round(($sweep_stop - $sweep_start) / $sweep_step) + 1}]
    if {[llength $gates] != $points || abs([lindex $gates end] - $sweep_stop) > $sweep_step / 2} {
        error "$what: the sweep stopped at [lindex $gates end] V after [llength $gates] of $points points"
    }
    return $columns
}

# Turn the curves of one run into figures
proc measure {folder corner celsius probes devices} {
    global sweep_start sweep_stop sweep_step overdrives
    set what "$corner [format %g $celsius] C"
    set columns [read_sweep $folder dc.txt $what]
    set gates [char::column $columns v-sweep "$what dc.txt"]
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
                if {$role in {nstarve pstarve}} {
                    set linear_drain [dict get $::drains linear]
                    dict for {figure value} [char::on_figures $gates [dict get $curves saturation] [dict get $curves linear] $linear_drain] {
                        dict set figures $name $figure $value
                    }
                } elseif {$role eq "native"} {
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

# Turn the drain steps of one run into Early voltages
proc measure_early {folder corner celsius probes} {
    global early_drains early_step
    set what "$corner [format %g $celsius] C early.txt"
    return [char::early_figures [read_file [file join $folder early.txt]] $probes $early_drains $early_step $what]
}

# Turn the input sweeps of one run into trip points
proc measure_trip {folder corner celsius probes} {
    global trip_supplies
    set figures {}
    dict for {label supply} $trip_supplies {
        set what "$corner [format %g $celsius] C trip_$label.txt"
        set text [read_file [file join $folder trip_$label.txt]]
        dict for {name values} [char::trip_figures $text v(in_$label) [dict get $probes $label] $supply $what] {
            dict for {figure value} $values {
                dict set figures $name $figure $value
            }
        }
    }
    return $figures
}

# Turn the mismatch samples into the deviation of each threshold
proc measure_mismatch {folders probes devices} {
    set samples {}
    foreach folder $folders {
        set what "mismatch [file tail $folder]"
        set columns [read_sweep $folder dc.txt $what]
        set gates [char::column $columns v-sweep "$what dc.txt"]
        foreach device $devices {
            dict with device {
                set currents [char::column $columns [dict get $probes $name] "$what dc.txt"]
                if {[catch {char::threshold $gates $currents $w $l} vth]} {
                    error "$what $name: $vth"
                }
                dict lappend samples $name $vth
            }
        }
    }
    return [char::mismatch_deviations $samples]
}

# Name the run folder of a corner, temperature and batch
proc batch_folder {corner celsius batch} {
    global scratch
    set folder [file join $scratch ${corner}_$celsius]
    if {$batch > 1} {
        append folder _batch$batch
    }
    return $folder
}

# Prepare one run folder per corner, temperature and batch
set scratch /tmp/riot-char-[pid]
file delete -force $scratch
file mkdir $scratch
set queue {}
foreach corner $corners {
    foreach celsius $temperatures {
        set label "$corner [format %g $celsius] C"
        dict for {batch members} $batches {
            set folder [batch_folder $corner $celsius $batch]
            set title "riot-char devices at $corner and $celsius C"
            if {$batch > 1} {
                append title ", batch $batch"
            }
            file mkdir $folder
            if {[catch {write_deck $folder $corner $celsius $members $title} probes($corner,$celsius,$batch)]} {
                fail "cannot write the deck of $label: $probes($corner,$celsius,$batch)"
            }
            lappend queue [list [expr {$batch > 1 ? "$label batch $batch" : $label}] $folder]
        }
        if {$pmos_devices ne ""} {
            set folder [file join $scratch ${corner}_${celsius}_early]
            file mkdir $folder
            if {[catch {write_early_deck $folder $corner $celsius $pmos_devices} early_probes($corner,$celsius)]} {
                fail "cannot write the output conductance deck of $label: $early_probes($corner,$celsius)"
            }
            lappend queue [list "$label early" $folder]
        }
        if {$schmitt_devices ne ""} {
            set folder [file join $scratch ${corner}_${celsius}_trip]
            file mkdir $folder
            if {[catch {write_trip_deck $folder $corner $celsius $schmitt_devices} trip_probes($corner,$celsius)]} {
                fail "cannot write the trip point deck of $label: $trip_probes($corner,$celsius)"
            }
            lappend queue [list "$label trip" $folder]
        }
    }
}

# Prepare one run folder per mismatch seed
set mismatch_folders {}
if {$pmos_devices ne ""} {
    set circuit [file join $scratch mismatch.sp]
    if {[catch {write_mismatch_circuit $circuit $pmos_devices} mismatch_probes]} {
        fail "cannot write the mismatch circuit: $mismatch_probes"
    }
    for {set seed 1} {$seed <= $char::mismatch_seeds} {incr seed} {
        set folder [file join $scratch seed_$seed]
        file mkdir $folder
        if {[catch {write_mismatch_deck $folder $seed $circuit $mismatch_probes} message]} {
            fail "cannot write the deck of mismatch seed $seed: $message"
        }
        lappend mismatch_folders $folder
        lappend queue [list "mismatch seed $seed" $folder]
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
        lassign $run label folder
        set env(SPICE_USERINIT_DIR) $folder
        set home [pwd]
        cd $folder
        set opened [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
        cd $home
        if {$opened} {
            lappend failures "$label: cannot start ngspice ($channel)"
            break
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $run $channel [clock milliseconds]]
        set ::output_of($channel) ""
        incr running
        puts "characterise: $label started"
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
    lassign $run label folder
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
        lappend failures "$label: [join [lrange $problems 0 2] {; }] (see [file join $folder ngspice.log])"
        puts "characterise: $label failed after $seconds s"
    } else {
        puts "characterise: $label done in $seconds s ($finished of $total)"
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
        dict for {batch members} $batches {
            set folder [batch_folder $corner $celsius $batch]
            if {[catch {measure $folder $corner $celsius $probes($corner,$celsius,$batch) $members} figures]} {
                fail "$figures; the table was not written, runs are kept in $scratch"
            }
            dict for {name values} $figures {
                dict set table $name $corner $celsius $values
            }
        }
        if {$pmos_devices ne ""} {
            if {[catch {measure_early [file join $scratch ${corner}_${celsius}_early] $corner $celsius $early_probes($corner,$celsius)} figures]} {
                fail "$figures; the table was not written, runs are kept in $scratch"
            }
            dict for {name values} $figures {
                dict for {figure value} $values {
                    dict set table $name $corner $celsius $figure $value
                }
            }
        }
        if {$schmitt_devices ne ""} {
            if {[catch {measure_trip [file join $scratch ${corner}_${celsius}_trip] $corner $celsius $trip_probes($corner,$celsius)} figures]} {
                fail "$figures; the table was not written, runs are kept in $scratch"
            }
            dict for {name values} $figures {
                dict set table $name $corner $celsius $values
            }
        }
    }
}

# Measure the mismatch samples
if {$pmos_devices ne ""} {
    if {[catch {measure_mismatch $mismatch_folders $mismatch_probes $pmos_devices} figures]} {
        fail "$figures; the table was not written, runs are kept in $scratch"
    }
    dict for {name values} $figures {
        dict set table $name $char::mismatch_corner $char::mismatch_celsius sigma_vth [dict get $values sigma_vth]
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
# Values are in SI units. Every transistor run is at VDD 1.2 V with source
# and body at the rail. The ss corner takes resistors and capacitors high, ff
# takes them low, and tt, sf and fs keep them nominal. Magnitudes are given
# for PMOS.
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
# early_200n      PMOS Early voltage Id / gds at |Vds| 0.5 V, with |Vgs| held
#                 at vgs_diode_200n by a diode-connected copy carrying 200 nA
#                 and gds from |Vds| 0.4 V and 0.6 V (V)
# early_5u        the same at vgs_diode_5u and 5 uA (V)
# sigma_vth       PMOS sample standard deviation (n - 1) of vth over 30
#                 samples of the kit's tt_mm section, one run for each
#                 rndseed from 1 to 30, given at tt and 27 C only
# trip_1v1        upper trip point of the Schmitt stage with its load
#                 inverter at VDD 1.1 V, the input voltage at which the output
#                 first falls through VDD/2 while the input ramps from 0 V
#                 to VDD in 100 us (V)
# trip_1v2        the same at VDD 1.2 V
# trip_1v3        the same at VDD 1.3 V
# id_on_1v2       starving device |Id| at |Vgs| 1.2 V and |Vds| 1.2 V
# g_on_1v2        starving device |Id| / |Vds| at |Vgs| 1.2 V and |Vds| 0.1 V
# id_on_1v1       the same pair at |Vgs| 1.1 V and 1.3 V, with the drain
# g_on_1v1        kept at 1.2 V and 0.1 V
# id_on_1v3
# g_on_1v3
}
set text [string trimleft $header \n]
append text "\nset sky130_devices \{\n[char::format_table $table]\n\}\n"
if {[catch {write_file $output $text} message]} {
    fail "cannot write $output: $message"
}
file delete -force $scratch
puts "characterise: wrote $output ([dict size $table] geometries) in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
