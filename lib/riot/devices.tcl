# Device table lookups
namespace eval riot::devices {
    variable table {}
    variable geometry {}
}

# Load the table and the geometry list once
proc riot::devices::load {root} {
    variable table
    variable geometry
    set table [apply {{path} {source $path}} [file join $root tech sky130_devices.tcl]]
    set devices [apply {{path} {source $path; return $devices}} [file join $root char devices.tcl]]
    set geometry [dict create]
    foreach device $devices {
        dict set geometry [dict get $device name] $device
    }
    return
}

# Return one figure of one geometry at one corner and temperature
proc riot::devices::figure {name corner temperature figure} {
    variable table
    if {![dict exists $table $name]} {
        return -code error "device table: no geometry '$name'; add it to char/devices.tcl and rerun char/characterise.tcl"
    }
    if {![dict exists $table $name $corner $temperature $figure]} {
        return -code error "device table: no $figure for $name at $corner and $temperature C"
    }
    return [dict get $table $name $corner $temperature $figure]
}

# Return the width and length of a geometry
proc riot::devices::size {name} {
    variable geometry
    if {![dict exists $geometry $name]} {
        return -code error "device table: no geometry '$name' in char/devices.tcl"
    }
    return [list [dict get $geometry $name w] [dict get $geometry $name l]]
}

# List the characterised corners and temperatures
proc riot::devices::corners {} {
    variable table
    set first [lindex [dict keys $table] 0]
    return [dict keys [dict get $table $first]]
}

proc riot::devices::temperatures {} {
    variable table
    if {![dict size $table]} {
        return -code error "device table: not loaded"
    }
    set first [lindex [dict keys $table] 0]
    set corner [lindex [dict keys [dict get $table $first]] 0]
    return [dict keys [dict get $table $first $corner]]
}
