# Readout settings screen

source [file join [file dirname [file normalize [info script]]] readout_edges.tcl]

proc readout_settings_usage {} {
    puts stderr "usage: tclsh bench/readout_settings.tcl \[-shift SECONDS\] SETTING ..."
    exit 2
}

set shift 0
if {[lindex $argv 0] eq "-shift"} {
    set shift [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![regexp $bench::number $shift] || abs($shift) > 1e-9} {
        puts stderr "readout_settings: -shift takes a time up to 1 ns, not \"$shift\""
        exit 2
    }
}
if {![llength $argv]} {
    readout_settings_usage
}
foreach name $argv {
    riot::top::setting $name
}
if {![file executable /usr/bin/time]} {
    puts stderr "readout_settings: /usr/bin/time is missing (Debian package time)"
    exit 1
}
set reference [riot::edges::read_record [file join $readout_edges::root tests cases settings readout_reference.rec]]
set simulated [expr {$readout_edges::stop * 1e6}]

# Move every edge of the stimulus later by the shift
#
# A shift far below the edges' own times shows whether a setting's result
# depends on where the edges fall between its timepoints.
foreach name {enable_rise clock_drop clock_first cco_first} {
    set readout_edges::$name [expr {[set readout_edges::$name] + $shift}]
}
if {$shift != 0} {
    puts "readout_settings: every edge of the stimulus moved [format %g $shift] s later"
}

# Run each setting in turn and compare it with the committed reference
foreach name $argv {
    set folder [bench::scratch readout_$name]
    readout_edges::deck $name $folder
    puts "readout_settings: $name, [riot::top::option_line $name], started"
    set seconds [readout_edges::execute $folder "readout at $name" [list /usr/bin/time -f %U -o [file join $folder cpu.txt]]]
    set cpu [string trim [bench::read_file [file join $folder cpu.txt]]]
    if {![regexp $bench::number $cpu]} {
        error "readout_settings: cannot read the CPU time \"$cpu\""
    }
    set record [readout_edges::result $folder]
    set differences [riot::edges::compare $reference $record]
    puts [format "readout_settings: %s finished in %.1f s wall, %.1f s CPU, %.2f s CPU per simulated us, word %d" \
        $name $seconds $cpu [expr {$cpu / $simulated}] [riot::edges::word $record]]
    if {[llength $differences]} {
        foreach difference $differences {
            puts "readout_settings: $name: $difference"
        }
    } else {
        puts "readout_settings: $name agrees with the reference"
    }
    file delete -force $folder
}
