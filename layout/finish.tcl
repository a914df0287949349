# Layout checks and output

# Check the cell, then save it, write GDS and its port list
proc riot::layout::finish {gds_path} {
    variable top
    variable build
    variable labels
    variable internal_unit
    select top cell
    set outline [lmap value [box values] {expr {$value * $internal_unit}}]
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq {}} {
        set errors 0
    }
    say "magic drc: $errors errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            say "  [llength $boxes] x $rule"
            foreach item [lrange $boxes 0 4] {
                say "    at [lmap value $item {on_grid [expr {$value * $internal_unit}]}] um"
            }
        }
    }

    # Write the views
    save $top
    file mkdir [file dirname $gds_path]
    gds write $gds_path
    set handle [open [file join $build $top.pins] w]
    puts $handle [list box $outline ports $labels]
    close $handle
    say "wrote $gds_path, [format %.1f [expr {([lindex $outline 2] - [lindex $outline 0]) * ([lindex $outline 3] - [lindex $outline 1])}]] um2"
    return $errors
}
