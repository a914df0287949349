# riot-sizer main program
namespace eval riot {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {spec devices netlist measure area cco ring pair leakage readout top views} {
    source [file join $riot::root lib riot $part.tcl]
}

# Print a usage line
proc riot::usage {} {
    puts stderr "usage: tclsh bin/riot-sizer SPEC -o DIR"
}

# Name a spec as the views' first line names it: from the project root
# when it lies inside, otherwise by its file name, so no view carries a
# path of the machine
proc riot::display_path {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file tail $path]
}

# Run the sizer: read, size, then write every view at once
proc riot::main {arguments} {
    variable root
    set output ""
    set specPath ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -o {
                if {![llength $arguments]} {
                    usage
                    return 2
                }
                set arguments [lassign $arguments output]
            }
            -* {
                usage
                return 2
            }
            default {
                if {$specPath ne ""} {
                    usage
                    return 2
                }
                set specPath $word
            }
        }
    }
    if {$specPath eq "" || $output eq ""} {
        usage
        return 2
    }

    # Build every view in memory so a refusal writes nothing
    if {[catch {
        devices::load $root
        set spec [spec::load $specPath]
        set views [views::build $spec [display_path $specPath]]
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "RIOT"} {
            puts stderr "riot-sizer: refused: $message"
            return 1
        }
        return -options $options $message
    }
    views::write $output $views
    puts "riot-sizer: wrote [dict size $views] files into $output"
    return 0
}
