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

test cco-sim-start-run-prediction {the tt 27 C frequency at 200 nA is within 10% of the prediction} -constraints knownMiss -body {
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
# Start the CCO with both capacitors held above V+ and return the frequency at 1 uA
#
# A start-up burst can leave both stages tripped, with both latch outputs
# high. The run holds both capacitors at 0.95 V for the operating point and
# then lets go, with EN already high.
proc cco_sim_test::both_tripped {corner temperature} {
    variable scratch
    variable netlist
    set folder [file join $scratch tripped_${corner}_$temperature]
    set lines [list ".include \"$netlist\"" "VDD vdd 0 1.2" "VEN en 0 1.2"]
    lappend lines "BSINK iin 0 I=1e-6*tanh(max(V(iin),0)/0.02)" "XDUT vdd 0 en iin out cco"
    lappend lines ".ic v(xdut.c1)=0.95 v(xdut.c2)=0.95" ".option method=gear trtol=1" .control
    lappend lines "tran 5n 30u" "meas tran edge_first when v(out)=0.6 rise=2" "meas tran edge_last when v(out)=0.6 rise=7"
    lappend lines "let freq = 5/(edge_last-edge_first)" {echo "freq = $&freq"} .endc
    bench::write_deck $folder "riot both stages tripped at $corner and $temperature C" $corner $temperature $lines
    set home [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $home
    puts "    both tripped at $corner $temperature C: [lindex [regexp -inline -line {^freq = .*$} $log] 0]"
    if {$status} {
        return "ngspice failed"
    }
    if {[catch {bench::values $log freq "both tripped"} values]} {
        return $values
    }
    return [dict get $values freq]
}

test cco-sim-both-tripped {with both capacitors above V+ at the start the CCO breaks the tie and runs} -body {
    set results {}
    foreach {corner temperature} {tt 27 sf -40 fs 125} {
        set frequency [cco_sim_test::both_tripped $corner $temperature]
        lappend results [expr {[string is double -strict $frequency] && $frequency > 300e3}]
    }
    set results
} -result {1 1 1}

::tcltest::cleanupTests
