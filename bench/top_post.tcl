# Top bench figures from a run
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib riot edges.tcl]
source [file join $root lib riot window.tcl]

proc fail {message} {
    puts stderr "top_post: $message"
    exit 1
}

# Read the count width and the window's clock periods that the readout was built for
proc readout_sizes {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the readout sizes $path"
    }
    set sizes [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^(count_width|periods)\s+(\d+)\s*$} $line -> name value]} {
            dict set sizes $name $value
        }
    }
    close $channel
    foreach name {count_width periods} {
        if {![dict exists $sizes $name]} {
            fail "$path gives no $name"
        }
    }
    return $sizes
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run this from signoff's post step"
}
set sizes [readout_sizes [file join $root views readout_sizes.txt]]

# Read the waveforms and take the run's own supply
if {[catch {riot::edges::read_data [file join $env(SIGNOFF_DIR) edges.txt]} data]} {
    fail $data
}
if {![dict exists $data vdd]} {
    fail "the run wrote no supply vector"
}
set vdd [lindex [dict get $data vdd] end]
dict unset data vdd

# Work out the figures
if {[catch {riot::edges::record $data $vdd} record]} {
    fail $record
}
if {[catch {riot::window::figures $record [dict get $sizes periods] [dict get $sizes count_width]} figures]} {
    fail $figures
}
puts [riot::window::format_figures $figures]
