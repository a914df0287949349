# Flip-flop edges of the readout runs
namespace eval riot::edges {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Edge levels as shares of the supply: the time is taken at the middle,
    # and an edge counts only once the node has gone past the far level
    variable middle 0.5
    variable band 0.1

    # Rail levels that a settled node must lie beyond
    variable rail 0.1

    # Edges that can move each node of the readout: its clock and its clears
    variable causes {
        start {{en rise} {seen rise}}
        seen {{clk_out rise} {en fall}}
        periods_0 {{clk_out rise} {en fall}}
        periods_1 {{clk_out rise} {en fall}}
        periods_2 {{clk_out rise} {en fall}}
        gate {{clk_out rise} {en fall}}
        finished {{clk_out rise} {start rise}}
        timeout {{clk_out rise} {start rise}}
        sync1 {{cco_out rise} {start rise}}
        sync2 {{cco_out rise} {start rise}}
        closed {{cco_out rise} {start rise}}
        ready {{cco_out rise} {start rise}}
        word0 {{cco_out rise} {start rise}}
        word1 {{cco_out rise} {start rise}}
        word2 {{cco_out rise} {start rise}}
        word3 {{cco_out rise} {start rise}}
        word4 {{cco_out rise} {start rise}}
        word5 {{cco_out rise} {start rise}}
        word6 {{cco_out rise} {start rise}}
        word7 {{cco_out rise} {start rise}}
        done {{ready rise} {timeout rise} {start rise}}
    }

    # Nodes that a run saves: the oscillator outputs and EN, the readout's ports and its inner flip-flops
    variable inputs {en clk_out cco_out}
    variable ports {done word0 word1 word2 word3 word4 word5 word6 word7}
    variable flops {start seen periods_0 periods_1 periods_2 gate finished timeout sync1 sync2 closed ready}

    # Largest difference of an edge's delay from its cause, and of either frequency
    variable delay_tolerance 1e-9
    variable frequency_tolerance 2e-4
}

# Name the vectors a run saves, with the readout as instance XRO
proc riot::edges::vectors {} {
    variable inputs
    variable ports
    variable flops
    set names {}
    foreach node [concat $inputs $ports] {
        lappend names v($node)
    }
    foreach flop $flops {
        lappend names v(xro.$flop)
    }
    return $names
}

proc riot::edges::fail {message} {
    return -code error -errorcode {RIOT EDGES} $message
}

# Name a data column as the causes do: v(xro.start) becomes start
proc riot::edges::short_name {column} {
    set name [string tolower $column]
    regexp {^v\((.*)\)$} $name -> name
    regsub {^x[a-z0-9_]*\.} $name {} name
    return $name
}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
#
# Returns a dict of time and of each column by its short name.
proc riot::edges::read_data {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the waveform file $path"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        fail "$path: the first line must name time and the vectors, not \"[string range $header 0 80]\""
    }
    set shorts [lmap name [lrange $names 1 end] {short_name $name}]
    if {[llength [lsort -unique $shorts]] != [llength $shorts]} {
        close $channel
        fail "$path: two columns share a name"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != $width} {
            close $channel
            fail "$path line $row: [llength $values] values where the header names $width"
        }
        set index 0
        foreach value $values {
            if {![regexp $number $value]} {
                close $channel
                fail "$path line $row: \"$value\" is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        fail "$path holds fewer than two time points"
    }
    set data [dict create time [lindex $columns 0]]
    foreach short $shorts column [lrange $columns 1 end] {
        dict set data $short $column
    }
    return $data
}

# Find the edges of one node: pairs of sense and time
#
# The time is interpolated where the node crosses the middle level last
# before it goes past the far level, so a runt that turns back inside the
# band is no edge, and noise at the middle gives one edge, not several.
proc riot::edges::crossings {times values vdd} {
    variable middle
    variable band
    set mid [expr {$middle * $vdd}]
    set upper [expr {($middle + $band) * $vdd}]
    set lower [expr {($middle - $band) * $vdd}]
    set state [expr {[lindex $values 0] < $mid ? "low" : "high"}]
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    set cross_time ""
    foreach time $times value $values {
        if {$time < $last_time} {
            fail "the time points go backwards at $time s"
        }

        # Note each crossing of the middle level
        if {($last_value < $mid) != ($value < $mid)} {
            set share [expr {($mid - $last_value) / ($value - $last_value)}]
            set cross_time [expr {$last_time + $share * ($time - $last_time)}]
        }

        # Take an edge once the node is past the far level
        if {$state eq "low" && $value > $upper} {
            lappend edges [list rise $cross_time]
            set state high
        } elseif {$state eq "high" && $value < $lower} {
            lappend edges [list fall $cross_time]
            set state low
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# Make a record of a run: the supply, each node's edges and its last value
#
# With a start time, the edges before it are left out and every node must
# lie within a tenth of the supply of a rail there. The readout's power-up
# state comes from whatever operating point a setting finds, so runs at two
# settings can be compared only from a time after EN has cleared it.
proc riot::edges::record {data vdd {from ""}} {
    variable number
    variable rail
    if {![regexp $number $vdd] || $vdd <= 0} {
        fail "the supply must be a positive voltage, not \"$vdd\""
    }
    set times [dict get $data time]
    set first 0
    if {$from ne ""} {
        if {![regexp $number $from]} {
            fail "the start time must be a number, not \"$from\""
        }
        while {$first < [llength $times] && [lindex $times $first] < $from} {
            incr first
        }
        if {$first >= [llength $times] - 1} {
            fail "the run ends at [lindex $times end] s, too soon for a record from $from s"
        }
        set times [lrange $times $first end]
    }
    set record [dict create vdd $vdd end [lindex $times end] edges {} final {}]
    dict for {name values} $data {
        if {$name eq "time"} {
            continue
        }
        set values [lrange $values $first end]

        # Refuse a node that has not settled at the start time
        set value [lindex $values 0]
        if {$from ne "" && $value > $rail * $vdd && $value < (1.0 - $rail) * $vdd} {
            fail "$name is at [format %.3f $value] V at [format %.4g [lindex $times 0]] s, between the rails"
        }
        dict set record edges $name [crossings $times $values $vdd]
        dict set record final $name [lindex $values end]
    }
    return $record
}

# Write a record as text, one edge a line
proc riot::edges::format_record {record title} {
    set lines [list $title "vdd [dict get $record vdd]" "end [format %.6e [dict get $record end]]"]
    foreach name [lsort [dict keys [dict get $record final]]] {
        lappend lines "final $name [format %.4f [dict get $record final $name]]"
    }
    foreach name [lsort [dict keys [dict get $record edges]]] {
        foreach edge [dict get $record edges $name] {
            lassign $edge sense time
            lappend lines "edge $name $sense [format %.6e $time]"
        }
    }
    return [join $lines \n]\n
}

# Read a record written by format_record, failing on any line it cannot read
proc riot::edges::read_record {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the edge record $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set record [dict create edges {} final {}]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            vdd - end {
                if {[llength $words] != 2 || ![regexp $number [lindex $words 1]]} {
                    fail "$path line $row: cannot read \"$line\""
                }
                dict set record [lindex $words 0] [expr {double([lindex $words 1])}]
            }
            final {
                if {[llength $words] != 3 || ![regexp $number [lindex $words 2]]} {
                    fail "$path line $row: cannot read \"$line\""
                }
                dict set record final [lindex $words 1] [expr {double([lindex $words 2])}]
                if {![dict exists $record edges [lindex $words 1]]} {
                    dict set record edges [lindex $words 1] {}
                }
            }
            edge {
                if {[llength $words] != 4 || [lindex $words 2] ni {rise fall} || ![regexp $number [lindex $words 3]]} {
                    fail "$path line $row: cannot read \"$line\""
                }
                set name [lindex $words 1]
                set edges {}
                if {[dict exists $record edges $name]} {
                    set edges [dict get $record edges $name]
                }
                lappend edges [list [lindex $words 2] [expr {double([lindex $words 3])}]]
                dict set record edges $name $edges
            }
            default {
                fail "$path line $row: cannot read \"$line\""
            }
        }
    }
    foreach key {vdd end} {
        if {![dict exists $record $key]} {
            fail "$path has no $key line"
        }
    }
    return $record
}

# Give every edge of a node its cause: the latest edge before it among the node's causes
#
# Each entry is sense, time, cause node, cause sense, the cause's number
# among that node's edges of that sense (from 1), and the delay.
proc riot::edges::attribute {record name} {
    variable causes
    if {![dict exists $causes $name]} {
        fail "no causes are known for $name"
    }
    set sources {}
    foreach source [dict get $causes $name] {
        lassign $source node sense
        if {![dict exists $record edges $node]} {
            fail "the run has no node $node, which can move $name"
        }
        set ordinal 0
        foreach edge [dict get $record edges $node] {
            if {[lindex $edge 0] eq $sense} {
                incr ordinal
                lappend sources [list [lindex $edge 1] $node $sense $ordinal]
            }
        }
    }
    set sources [lsort -real -index 0 $sources]
    set result {}
    foreach edge [dict get $record edges $name] {
        lassign $edge sense time
        set cause {}
        foreach source $sources {
            if {[lindex $source 0] >= $time} {
                break
            }
            set cause $source
        }
        if {![llength $cause]} {
            lappend result [list $sense $time none none 0 0.0]
            continue
        }
        lassign $cause when node cause_sense ordinal
        lappend result [list $sense $time $node $cause_sense $ordinal [expr {$time - $when}]]
    }
    return $result
}

# Read the word from the bits' last values, failing on a bit between the rails
proc riot::edges::word {record {bits 8}} {
    variable rail
    set vdd [dict get $record vdd]
    set word 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set name word$bit
        if {![dict exists $record final $name]} {
            fail "the run has no node $name"
        }
        set value [dict get $record final $name]
        if {$value < $rail * $vdd} {
            continue
        }
        if {$value > (1.0 - $rail) * $vdd} {
            incr word [expr {1 << $bit}]
            continue
        }
        fail "$name ends at [format %.3f $value] V, between the rails of a [format %.3g $vdd] V supply"
    }
    return $word
}

# Measure a node's frequency over its rising edges between two times
proc riot::edges::frequency {record name from to} {
    set inside {}
    foreach edge [dict get $record edges $name] {
        lassign $edge sense time
        if {$sense eq "rise" && $time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 2} {
        fail "$name has [llength $inside] rising edges between [format %.4g $from] and [format %.4g $to] s, too few for a frequency"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Give the frequencies of both oscillators over the counted part of a run
#
# The clock is timed from its second rising edge to its last, and the CCO
# over its rising edges between those two clock edges.
proc riot::edges::frequencies {record} {
    set rises {}
    foreach edge [dict get $record edges clk_out] {
        if {[lindex $edge 0] eq "rise"} {
            lappend rises [lindex $edge 1]
        }
    }
    if {[llength $rises] < 3} {
        fail "clk_out has [llength $rises] rising edges, too few for its frequency"
    }
    set from [lindex $rises 1]
    set to [lindex $rises end]
    return [list [frequency $record cco_out $from $to] [frequency $record clk_out $from $to]]
}

# Compare a candidate run with the reference run
#
# Returns the list of differences, empty when the candidate is admitted.
# Absolute edge times are not compared, because a small frequency
# difference adds up over the run; each edge is compared by its cause and
# its delay from that cause.
proc riot::edges::compare {reference candidate {bits 8}} {
    variable causes
    variable delay_tolerance
    variable frequency_tolerance
    set differences {}

    # Compare every node's edges by cause and delay
    foreach name [dict keys $causes] {
        foreach which {reference candidate} {
            if {![dict exists [set $which] edges $name]} {
                fail "the $which run has no node $name"
            }
        }
        set expected [attribute $reference $name]
        set found [attribute $candidate $name]
        if {[llength $expected] != [llength $found]} {
            lappend differences "$name: [llength $found] edges against the reference's [llength $expected]"
            continue
        }
        foreach a $expected b $found {
            lassign $a sense_a time_a node_a cause_a ordinal_a delay_a
            lassign $b sense_b time_b node_b cause_b ordinal_b delay_b
            if {$sense_a ne $sense_b || $node_a ne $node_b || $cause_a ne $cause_b || $ordinal_a != $ordinal_b} {
                lappend differences [format "%s: %s after %s %s %d, against the reference's %s after %s %s %d" \
                    $name $sense_b $node_b $cause_b $ordinal_b $sense_a $node_a $cause_a $ordinal_a]
                break
            }
            if {abs($delay_a - $delay_b) > $delay_tolerance} {
                lappend differences [format "%s: %s %.3f ns after %s %s %d, against the reference's %.3f ns" \
                    $name $sense_b [expr {$delay_b * 1e9}] $node_b $cause_b $ordinal_b [expr {$delay_a * 1e9}]]
                break
            }
        }
    }

    # Compare the words and the frequencies
    set word_a [word $reference $bits]
    set word_b [word $candidate $bits]
    if {$word_a != $word_b} {
        lappend differences "word: $word_b against the reference's $word_a"
    }
    foreach a [frequencies $reference] b [frequencies $candidate] name {f_cco f_clk} {
        if {abs($b / $a - 1.0) > $frequency_tolerance} {
            lappend differences [format "%s: %.6g Hz against the reference's %.6g Hz, %.4f%% apart" \
                $name $b $a [expr {100.0 * ($b / $a - 1.0)}]]
        }
    }
    return $differences
}
