# Readout edge reference

source [file join [file dirname [file normalize [info script]]] readout_edges.tcl]

proc readout_reference_usage {} {
    puts stderr "usage: tclsh bench/readout_reference.tcl \[-o FILE\]"
    exit 2
}

set output [file join $readout_edges::root tests cases settings readout_reference.rec]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-o"} {
    set output [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
    readout_reference_usage
}

# Run the readout at the reference setting
#
# The stimulus and the pair's edge rates, with the run that measured them,
# are in readout_edges.tcl.
set folder [bench::scratch readout_reference]
puts "readout_reference: reference setting, [riot::top::option_line reference], started"
lassign [readout_edges::run reference $folder] record seconds
set rate [expr {$seconds / ($readout_edges::stop * 1e6)}]
puts [format "readout_reference: finished in %.1f s, %.1f s per simulated us" $seconds $rate]
puts "readout_reference: word [riot::edges::word $record], DONE [dict get $record edges done]"

# Write the record with the command that made it
set title "# Made by tclsh bench/readout_reference.tcl: the readout alone at the reference setting ([riot::top::option_line reference], [riot::top::tran_line reference $readout_edges::stop]), tt, 27 C, 1.2 V"
file mkdir [file dirname $output]
bench::write_file $output [riot::edges::format_record $record $title]
puts "readout_reference: wrote $output"
file delete -force $folder
