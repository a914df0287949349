# Layout netlist reader

# Read a subcircuit from a SPICE file
proc riot::layout::read_spice {path subcircuit} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Collect the instances of the wanted subcircuit
    set inside 0
    set ports {}
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subcircuit]
            if {$inside} {
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $keyword 0] ne "x"} {
            continue
        }
        set nodes {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "[lindex $words 0]: m= is not supported, draw the copies as instances"
        }
        dict set instances [lindex $words 0] [dict create \
            nets [lrange $nodes 0 end-1] model [lindex $nodes end] values $values]
    }
    if {$ports eq {}} {
        error "subcircuit $subcircuit not found in $path"
    }
    return [dict create name $subcircuit ports $ports instances $instances]
}

# Convert a SPICE length to um
proc riot::layout::microns {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)} $text -> number suffix] == 0} {
        error "cannot read the length $text"
    }
    if {$suffix ne {}} {
        set number [expr {$number * [dict get $scale [string tolower $suffix]] * 1e6}]
    } elseif {$number < 1e-3} {
        set number [expr {$number * 1e6}]
    }
    return $number
}
