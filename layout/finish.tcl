# Layout checks and output

# Check the cell, then save it, write GDS and its port list
proc riot::layout::finish {gds_path} {
    variable top
    variable build
    variable labels
    variable caps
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

    # Write the outline, port labels and capacitor keepouts for a cell that places this one
    set ports [lmap label $labels {lassign $label net x y; list $net [on_grid $x] [on_grid $y]}]
    set keepouts [lmap item [dict values $caps] {lmap value [dict get $item guarded] {on_grid $value}}]
    set handle [open [file join $build $top.pins] w]
    puts $handle [list box [lmap value $outline {on_grid $value}] ports $ports keepouts $keepouts]
    close $handle
    say "wrote $gds_path, [format %.1f [expr {([lindex $outline 2] - [lindex $outline 0]) * ([lindex $outline 3] - [lindex $outline 1])}]] um2"
    return $errors
}

# Write the cell's LEF abstract, with a first comment line when one is given
#
# Pins are the port labels, and each metal layer is one obstruction over
# everything else drawn on it, so that a router keeps to the labels.
proc riot::layout::write_lef {path {comment {}}} {
    variable top
    set path [file normalize $path]
    file mkdir [file dirname $path]
    file delete $path
    lef write [file rootname $path] -hide
    if {![file exists $path]} {
        error "Magic wrote no LEF for $top at $path"
    }
    if {$comment ne {}} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set handle [open $path w]
        fconfigure $handle -translation lf
        puts -nonewline $handle "# $comment\n$text"
        close $handle
    }
    say "wrote $path"
}
