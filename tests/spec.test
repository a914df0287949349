# Spec refusal tests
package require tcltest
namespace import ::tcltest::test

namespace eval spec_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases spec]
    variable scratch /tmp/riot-tests-[pid]-spec

    # List each case file with the key its message must name and a pattern for the reason
    variable expected {
        missing_key           vdd           {missing}
        wrong_type            vdd           {fast.*not a plain number}
        not_a_number          vdd           {NaN.*not a plain number}
        unit_suffix           input_current {200n.*not a plain number}
        unit_millivolts       vdd           {1200.*unit}
        empty_range           input_current {empty}
        equal_range           input_current {empty}
        reversed_range        input_current {reversed}
        vdd_above_rating      vdd           {3\.3.*1\.8 V rating}
        vdd_too_low           vdd           {0\.9.*(below|headroom)}
        unknown_kit           kit           {unknown kit.*nokit}
        unknown_key           speed         {unknown key}
        key_twice             vdd           {given twice}
        garbled               spec          {not a Tcl dict}
        unknown_corner        corners       {unknown corner.*slow}
        temperature_off_table temperatures  {100}
        count_width_small     count_width   {6 bits.*at least 8 bits}
    }
}

# Run the sizer in its own process and return its exit status and output
proc spec_test::run {spec output} {
    variable root
    variable scratch
    set errorFile [file join $scratch stderr.txt]
    set code [catch {
        exec [info nameofexecutable] [file join $root bin riot-sizer] $spec -o $output 2> $errorFile
    } stdout options]
    set status 0
    if {$code} {
        set status -1
        lassign [dict get $options -errorcode] kind process value
        if {$kind eq "CHILDSTATUS"} {
            set status $value
        }
    }
    set channel [open $errorFile r]
    set stderr [read $channel]
    close $channel
    return [dict create status $status stdout $stdout stderr $stderr]
}

# List what a refusal left behind in its output folder
proc spec_test::leftovers {output} {
    if {![file exists $output]} {
        return {}
    }
    return [list [file tail $output] [glob -nocomplain -tails -directory $output *]]
}

file delete -force $spec_test::scratch
file mkdir $spec_test::scratch
puts "spec.test: refusals of [llength [glob -directory $spec_test::cases *.tcl]] bad specs, and the default spec"

test spec-cases-listed {every refusal case file has an expected key and reason} -body {
    set files [lsort [lmap path [glob -directory $spec_test::cases *.tcl] {file rootname [file tail $path]}]]
    set listed [lsort [lmap {name key reason} $spec_test::expected {set name}]]
    set unlisted {}
    foreach name $files {
        if {$name ni $listed} {
            lappend unlisted $name
        }
    }
    set absent {}
    foreach name $listed {
        if {$name ni $files} {
            lappend absent $name
        }
    }
    list $unlisted $absent
} -result {{} {}}

# Check that each bad spec is refused with a clean message and writes nothing
foreach {name key reason} $spec_test::expected {
    test spec-refuse-$name "$name.tcl is refused naming '$key', and nothing is written" -body {
        set output [file join $spec_test::scratch $name]
        set path [file join $spec_test::cases $name.tcl]
        set result [spec_test::run $path $output]
        set stderr [dict get $result stderr]

        # Drop the case path so that its folder names cannot stand in for the key
        set message [string map [list $path {}] $stderr]
        set problems {}
        if {[dict get $result status] == 0} {
            lappend problems "exit status 0"
        }
        if {![regexp -- "\\m$key\\M" $message]} {
            lappend problems "message does not name '$key'"
        }
        if {![regexp -nocase -- $reason $message]} {
            lappend problems "message does not give the reason /$reason/"
        }
        if {[string match "*while executing*" $stderr]} {
            lappend problems "message is a Tcl stack trace"
        }
        set left [spec_test::leftovers $output]
        if {[llength $left]} {
            lappend problems "output folder created: $left"
        }
        if {[llength $problems]} {
            lappend problems "stderr: [string trim $stderr]"
        }
        join $problems \n
    } -result {}
}

test spec-accept-default {the default spec is accepted and writes its views} -body {
    set output [file join $spec_test::scratch default]
    set result [spec_test::run [file join $spec_test::root specs sky130_1v2.tcl] $output]
    list [dict get $result status] [string trim [dict get $result stderr]] \
        [expr {[llength [glob -nocomplain -directory $output *]] > 0}]
} -result {0 {} 1}

file delete -force $spec_test::scratch
::tcltest::cleanupTests
