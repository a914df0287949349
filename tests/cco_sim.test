# CCO simulation benches
package require tcltest
namespace import ::tcltest::test

namespace eval cco_sim_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch /tmp/riot-tests-[pid]-cco_sim
    variable netlist [file join $root views cco.spice]
    variable start_run ""
}
source [file join $cco_sim_test::root bench ngspice.tcl]
source [file join $cco_sim_test::root lib riot measure.tcl]

# Run a bench script, echoing its lines, and keep its exit status and output
proc cco_sim_test::run {script args} {
    variable root
    set command [list [info nameofexecutable] [file join $root bench $script] {*}$args]
    set channel [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $channel line] >= 0} {
        puts "    $line"
        append text $line\n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        lassign [dict get $options -errorcode] kind process status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        } else {
            append text $message\n
        }
    }
    return [list $code $text]
}

# Keep the lines that name a failing point, or the error of a run that was not made
proc cco_sim_test::faults {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {FAIL|could not be made|cannot|usage:} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Run the start-and-run bench once for the tests that need it
proc cco_sim_test::start_run {} {
    variable start_run
    variable scratch
    variable netlist
    if {$start_run eq ""} {
        set table [file join $scratch start_run.tcl]
        lassign [run start_run.tcl $netlist -o $table] code text
        set rows {}
        if {[file exists $table]} {
            set rows [apply {{path} {source $path; return $start_run}} $table]
        }
        set start_run [list $code $text $rows]
    }
    return $start_run
}

file delete -force $cco_sim_test::scratch
file mkdir $cco_sim_test::scratch
puts "cco_sim.test: ngspice parsing, input branch operating points and start-and-run of $cco_sim_test::netlist"

# Check the parsing of printed values
set cco_sim_test::clean "Circuit: * riot\n\nNo. of Data Rows : 1\nlow_iin = 1.751562e-01\nlow_vds = 6.367991e-01\n"

test cco-sim-parse-clean {clean name = value lines read as numbers} -body {
    bench::values $cco_sim_test::clean {low_iin low_vds} clean
} -result {low_iin 0.1751562 low_vds 0.6367991}

test cco-sim-parse-garbled {a garbled value fails} -body {
    bench::values [string map {1.751562e-01 1.75x562e-01} $cco_sim_test::clean] {low_iin low_vds} garbled
} -returnCodes error -result {garbled: low_iin = "1.75x562e-01" is not a number}

test cco-sim-parse-empty {a name printed without its value fails} -body {
    bench::values [string map {"= 1.751562e-01" "="} $cco_sim_test::clean] {low_iin low_vds} empty
} -returnCodes error -result {empty: low_iin has no value}

test cco-sim-parse-missing {a value that was never printed fails} -body {
    bench::values $cco_sim_test::clean {low_iin low_vds low_vcg} missing
} -returnCodes error -result {missing: no value for low_vcg}

test cco-sim-parse-error-line {an ngspice error line fails even when every value is there} -body {
    bench::values "$cco_sim_test::clean\nError: no such vector xdut.pgx\n" {low_iin low_vds} broken
} -returnCodes error -match glob -result {broken: ngspice reported "Error: no such vector xdut.pgx"}

test cco-sim-parse-warning-vector {a print of an unknown node fails} -body {
    bench::values "$cco_sim_test::clean Reference value :  0.00000e+00Warning from checkvalid: vector xdut.nosuch is not available or has zero length.\n" {low_iin low_vds} unknown
} -returnCodes error -match glob -result {unknown: ngspice reported *}

test cco-sim-parse-repeated {a value printed twice fails} -body {
    bench::values "$cco_sim_test::clean\nlow_iin = 1.8e-01\n" {low_iin low_vds} repeated
} -returnCodes error -result {repeated: low_iin is printed twice}

# Check the input branch at both ends of the range
test cco-sim-input-op {V(IIN) and the cascode Vds keep their headroom at every corner, temperature and range end} -body {
    lassign [cco_sim_test::run input_op.tcl $cco_sim_test::netlist -o [file join $cco_sim_test::scratch input_op.tcl]] code text
    list $code [cco_sim_test::faults $text]
} -result {0 {}}

# Check that the CCO starts and keeps running at 200 nA
test cco-sim-start-run {the CCO starts and keeps running at 200 nA at every corner and temperature} -body {
    lassign [cco_sim_test::start_run] code text rows
    list $code [cco_sim_test::faults $text] [llength $rows]
} -result {0 {} 15}

test cco-sim-start-run-prediction {the tt 27 C frequency at 200 nA is within 10% of the prediction} -body {
    lassign [cco_sim_test::start_run] code text rows
    set predict [file join [file dirname $cco_sim_test::netlist] cco_predict.tcl]
    set table [apply {{path} {source $path; return $cco_predict}} $predict]
    set predicted ""
    foreach {current frequency} [riot::measure::predictions $table 1.2 tt 27] {
        if {abs($current - 200e-9) < 1e-12} {
            set predicted $frequency
        }
    }
    set simulated ""
    foreach row $rows {
        if {[dict get $row corner] eq "tt" && [dict get $row temperature] == 27} {
            set simulated [dict get $row frequency]
        }
    }
    set error [expr {100.0 * (double($simulated) / $predicted - 1.0)}]
    expr {abs($error) <= 10.0 ? "within 10%" : [format "%.0f Hz against %.0f Hz predicted, %+.1f%%" $simulated $predicted $error]}
} -result {within 10%}

file delete -force $cco_sim_test::scratch
::tcltest::cleanupTests
