# Spec reading and refusal
namespace eval riot::spec {
    variable keys {kit vdd input_current clock count_width corners temperatures}
    variable kits {sky130A}
    variable processes {tt ss ff sf fs}
}

# Raise a refusal that names the key and the reason
proc riot::spec::refuse {key reason} {
    return -code error -errorcode [list RIOT SPEC $key] "$key: $reason"
}

proc riot::spec::number {key value low high unit} {
    if {![string is double -strict $value] || $value != $value} {
        refuse $key "'$value' is not a plain number in $unit (write 200e-9, not 200n)"
    }
    if {$value < $low || $value > $high} {
        refuse $key "$value $unit lies outside $low to $high $unit; check the unit"
    }
    return $value
}

# Check a two-number range given low to high
proc riot::spec::range {key value low high unit} {
    if {![string is list $value] || [llength $value] == 0} {
        refuse $key "the range is empty"
    }
    if {[llength $value] != 2} {
        refuse $key "give two numbers, low and high, in $unit"
    }
    lassign $value first last
    number $key $first $low $high $unit
    number $key $last $low $high $unit
    if {$first == $last} {
        refuse $key "the range is empty ($first to $last $unit)"
    }
    if {$first > $last} {
        refuse $key "the range is reversed ($first to $last $unit); give low then high"
    }
    return $value
}

# Read a spec file into a checked dict
proc riot::spec::load {path} {
    variable keys
    variable kits
    variable processes
    if {![file readable $path]} {
        refuse spec "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Drop comment lines, then parse as a dict
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        refuse spec "'$path' is not a Tcl dict of key and value pairs"
    }
    set spec [dict create]
    foreach {key value} $body {
        if {$key ni $keys} {
            refuse $key "unknown key; the keys are [join $keys {, }]"
        }
        if {[dict exists $spec $key]} {
            refuse $key "given twice"
        }
        dict set spec $key $value
    }
    foreach key $keys {
        if {![dict exists $spec $key]} {
            refuse $key "missing"
        }
    }

    # Check each key
    set kit [dict get $spec kit]
    if {$kit ni $kits} {
        refuse kit "unknown kit '$kit'; this sizer knows [join $kits {, }]"
    }
    set vdd [number vdd [dict get $spec vdd] 0.5 5.0 V]
    if {$vdd > 1.8} {
        refuse vdd "$vdd V is above the 1.8 V rating of the kit's thin-oxide devices"
    }
    if {$vdd < 1.1} {
        refuse vdd "$vdd V is below 1.1 V, where the input branch has no headroom"
    }
    range input_current [dict get $spec input_current] 1e-10 1e-3 A
    range clock [dict get $spec clock] 1e2 1e8 Hz
    set width [dict get $spec count_width]
    if {![string is integer -strict $width] || $width < 4 || $width > 32} {
        refuse count_width "'$width' is not a whole number of bits from 4 to 32"
    }
    set corners [dict get $spec corners]
    if {![string is list $corners] || [llength $corners] == 0} {
        refuse corners "no corner named"
    }
    foreach corner $corners {
        if {$corner ni $processes} {
            refuse corners "unknown corner '$corner'; the corners are [join $processes {, }]"
        }
    }
    if {"tt" ni $corners} {
        refuse corners "tt is missing; the predictions are made at tt"
    }
    set temperatures [dict get $spec temperatures]
    if {![string is list $temperatures] || [llength $temperatures] == 0} {
        refuse temperatures "no temperature named"
    }
    foreach temperature $temperatures {
        number temperatures $temperature -55 150 C
        if {$temperature ni [riot::devices::temperatures]} {
            refuse temperatures "no device figures at $temperature C; the device table holds [join [riot::devices::temperatures] {, }] C"
        }
    }
    if {27 ni $temperatures} {
        refuse temperatures "27 C is missing; the predictions are made at tt and 27 C"
    }
    return $spec
}
