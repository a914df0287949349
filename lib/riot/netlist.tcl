# Device lists and SPICE subcircuits
namespace eval riot::netlist {
    variable models {
        nfet     sky130_fd_pr__nfet_01v8
        pfet     sky130_fd_pr__pfet_01v8
        nfet_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet_lvt sky130_fd_pr__pfet_01v8_lvt
        native   sky130_fd_pr__nfet_03v3_nvt
        mim      sky130_fd_pr__cap_mim_m3_1
    }
}

# Format a size in microns without trailing zeros
proc riot::netlist::microns {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Add one transistor to a device list
proc riot::netlist::transistor {listName name kind drain gate source body width length {group ""} {count 1}} {
    upvar 1 $listName devices
    lappend devices [dict create name $name kind $kind d $drain g $gate s $source b $body \
        w [microns $width] l [microns $length] nf $count group $group]
}

# Add a multi-finger transistor; the width is the total of its fingers
proc riot::netlist::fingers {listName name kind count drain gate source body finger length {group ""}} {
    upvar 1 $listName devices
    transistor devices $name $kind $drain $gate $source $body [expr {$count * $finger}] $length $group $count
}

# Add one MIM capacitor, top plate first
proc riot::netlist::capacitor {listName name top bottom width length {group ""}} {
    upvar 1 $listName devices
    lappend devices [dict create name $name kind mim top $top bottom $bottom \
        w [microns $width] l [microns $length] group $group]
}

# Add one instance of another cell, its nets in that cell's port order
proc riot::netlist::block {listName name cell nets {group ""}} {
    upvar 1 $listName devices
    lappend devices [dict create name $name kind block cell $cell nets $nets group $group]
}

# Write one device as a SPICE instance line
proc riot::netlist::instance {device} {
    variable models
    set name X[dict get $device name]
    if {[dict get $device kind] eq "block"} {
        return "$name [join [dict get $device nets]] [dict get $device cell]"
    }
    set model [dict get $models [dict get $device kind]]
    if {[dict get $device kind] eq "mim"} {
        return "$name [dict get $device top] [dict get $device bottom] $model W=[dict get $device w] L=[dict get $device l]"
    }
    set line "$name [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] $model W=[dict get $device w] L=[dict get $device l]"
    if {[dict get $device nf] > 1} {
        append line " nf=[dict get $device nf]"
    }
    return $line
}

# Write a subcircuit from its ports and device list
proc riot::netlist::subcircuit {cell ports devices header} {
    set lines [list "* $header" ".subckt $cell [join $ports]"]
    set group ""
    foreach device $devices {
        if {[dict get $device group] ne $group} {
            set group [dict get $device group]
            lappend lines "* $group"
        }
        lappend lines [instance $device]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# Sum gate area of every transistor, for a rough area check
proc riot::netlist::gate_area {devices} {
    set area 0.0
    foreach device $devices {
        if {[dict get $device kind] ni {mim block}} {
            set area [expr {$area + [dict get $device w] * [dict get $device l]}]
        }
    }
    return $area
}
