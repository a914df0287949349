# Cell area estimate
namespace eval riot::area {
    variable settings {
        rows            4
        contact_pitch   0.62
        device_margin   0.45
        spine_share     0.33
    }
}

# Read the routing pitches that the layout library draws with
#
# The figures live once, in layout/lib.tcl, so the estimate follows the
# library when its rules change.
proc riot::area::layout_rules {root} {
    set channel [open [file join $root layout lib.tcl]]
    set text [read $channel]
    close $channel
    set rules {}
    foreach name {track_pitch spine_pitch channel_margin} {
        if {![regexp -line "^\\s*variable $name (\[0-9.\]+)\\s*\$" $text -> value]} {
            return -code error "area: layout/lib.tcl gives no $name"
        }
        dict set rules $name $value
    }
    return $rules
}

# Return the footprint of one transistor, width along the row first
proc riot::area::footprint {device} {
    variable settings
    set pitch [dict get $settings contact_pitch]
    set margin [dict get $settings device_margin]
    set count [dict get $device nf]
    set across [expr {$count * ([dict get $device l] + $pitch) + $pitch + 2.0 * $margin}]
    set tall [expr {[dict get $device w] / double($count) + 2.0 * $margin}]
    return [list $across $tall]
}

# Estimate the area of a cell drawn in rows with a channel between each pair
#
# The transistors fill the rows tallest first, each row as long as the
# total run of footprints over the row count. Every net takes one channel
# track, a third of the nets also run on a spine beside the rows, and the
# MIMs lie over the rows, so they only set a least area.
proc riot::area::estimate {devices rules} {
    variable settings
    set rows [dict get $settings rows]
    set parts {}
    set run 0.0
    set nets {}
    set mim 0.0
    foreach device $devices {
        if {[dict get $device kind] eq "mim"} {
            set mim [expr {$mim + [dict get $device w] * [dict get $device l]}]
            lappend nets [dict get $device top] [dict get $device bottom]
            continue
        }
        lassign [footprint $device] across tall
        lappend parts [list $across $tall]
        set run [expr {$run + $across}]
        lappend nets [dict get $device d] [dict get $device g] [dict get $device s]
    }
    if {![llength $parts]} {
        return -code error "area: no transistor to place"
    }
    set nets [llength [lsort -unique $nets]]

    # Fill the rows tallest first and add the row heights
    set length [expr {$run / $rows}]
    set height 0.0
    set filled $length
    foreach part [lsort -real -decreasing -index 1 $parts] {
        lassign $part across tall
        if {$filled >= $length - 1e-9} {
            set height [expr {$height + $tall}]
            set filled 0.0
        }
        set filled [expr {$filled + $across}]
    }

    # Add the channels and the spines
    set channels [expr {($rows + 1) / 2}]
    set height [expr {$height + $nets * [dict get $rules track_pitch] + 2.0 * $channels * [dict get $rules channel_margin]}]
    set width [expr {$length + [dict get $settings spine_share] * $nets * [dict get $rules spine_pitch]}]
    return [expr {max($width * $height, $mim)}]
}
