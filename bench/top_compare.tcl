# Top bench settings comparison

namespace eval top_compare {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $top_compare::here ngspice.tcl]
source [file join $top_compare::root lib riot edges.tcl]

proc top_compare::usage {} {
    puts stderr "usage: tclsh bench/top_compare.tcl -vdd V REFERENCE_FOLDER CANDIDATE_FOLDER ..."
    exit 2
}

# Read a run folder's record, making it from the waveform file once
proc top_compare::record {folder vdd} {
    set path [file join $folder edges.record]
    if {[file exists $path] && [file mtime $path] >= [file mtime [file join $folder edges.txt]]} {
        return [riot::edges::read_record $path]
    }
    set data [riot::edges::read_data [file join $folder edges.txt]]
    set record [riot::edges::record $data $vdd [start_time $data $vdd]]
    bench::write_file $path [riot::edges::format_record $record "# Edges of [file tail $folder], written by bench/top_compare.tcl"]
    return $record
}

# Start the record 25 ns after EN rises
#
# The flip-flops' state with EN low comes from the operating point, which
# differs between settings, and the clear of every flop ends within a few
# ns of EN while the CCO's first edge comes about 40 ns after it.
proc top_compare::start_time {data vdd} {
    set rises [lsearch -all -inline -index 0 [riot::edges::crossings [dict get $data time] [dict get $data en] $vdd] rise]
    if {![llength $rises]} {
        error "EN never rises"
    }
    return [expr {[lindex $rises 0 1] + 25e-9}]
}

# Read a run's cost: wall seconds, simulated seconds and the timepoints ngspice counted
proc top_compare::cost {folder} {
    set log [bench::read_file [file join $folder ngspice.log]]
    set wall [string trim [bench::read_file [file join $folder wall.txt]]]
    if {![regexp {Transient timepoints = ([0-9]+)} $log -> points]} {
        error "[file tail $folder]: the log has no count of timepoints"
    }
    if {![regexp {Rejected timepoints = ([0-9]+)} $log -> rejected]} {
        error "[file tail $folder]: the log has no count of rejected timepoints"
    }
    set deck [bench::read_file [file join $folder deck.sp]]
    if {![regexp -line {^tran (\S+) (\S+)} $deck -> step stop]} {
        error "[file tail $folder]: the deck has no tran line"
    }
    return [list $wall $stop $points $rejected]
}

# Give DONE's first rising edge
proc top_compare::done_time {record} {
    foreach edge [dict get $record edges done] {
        if {[lindex $edge 0] eq "rise"} {
            return [lindex $edge 1]
        }
    }
    return ""
}

proc top_compare::main {arguments} {
    if {[lindex $arguments 0] ne "-vdd" || [llength $arguments] < 4} {
        usage
    }
    set arguments [lassign $arguments - vdd reference]

    # Describe the reference
    set base [record $reference $vdd]
    lassign [cost $reference] wall stop points rejected
    lassign [riot::edges::frequencies $base] f_cco f_clk
    puts [format "%-28s word %3d  done %.4f us  f_cco %.6g Hz  f_clk %.6g Hz  %.1f s/us  %d points (%d rejected)  reference" \
        [file tail $reference] [riot::edges::word $base] [expr {1e6 * [done_time $base]}] $f_cco $f_clk \
        [expr {$wall / (1e6 * $stop)}] $points $rejected]

    # Compare each candidate with it
    foreach folder $arguments {
        if {[catch {
            set candidate [record $folder $vdd]
            lassign [cost $folder] wall stop points rejected
            set differences [riot::edges::compare $base $candidate]
            set verdict [expr {[llength $differences] ? "rejected" : "admitted"}]
            set word [expr {[catch {riot::edges::word $candidate} value] ? "bad" : $value}]
            set done [done_time $candidate]
            set done [expr {$done eq "" ? "none" : [format %.4f [expr {1e6 * $done}]]}]
            puts [format "%-28s word %3s  done %s us  %.1f s/us  %d points (%d rejected)  %s" \
                [file tail $folder] $word $done [expr {$wall / (1e6 * $stop)}] $points $rejected $verdict]
            foreach difference [lrange $differences 0 5] {
                puts "    $difference"
            }
            if {[llength $differences] > 6} {
                puts "    and [expr {[llength $differences] - 6}] more"
            }
        } message]} {
            puts [format "%-28s cannot be compared: %s" [file tail $folder] $message]
        }
    }
}

top_compare::main $argv
