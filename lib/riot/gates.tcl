# Readout gate netlist to SPICE
namespace eval riot::gates {
    variable kit_cells sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
    variable tie sky130_fd_sc_hd__conb_1
    variable inputs {en clk cco}
    variable arcs_read
}

proc riot::gates::refuse {message} {
    return -code error -errorcode {RIOT GATES} $message
}

proc riot::gates::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse "cannot read $path ($what)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Find a file of the kit under PDK_ROOT
proc riot::gates::kit_file {relative} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        refuse "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) $relative]
}

# Read the count width W and the period count M from the sizer's readout sizes
proc riot::gates::sizes {path} {
    set text [read_text $path "the readout sizes, which make views writes"]
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key ni {count_width periods}} {
            continue
        }
        if {[dict exists $found $key]} {
            refuse "$path line $number: $key is given twice"
        }
        set value [lindex $words 1]
        if {![string is integer -strict $value] || $value < 1} {
            refuse "$path line $number: $key takes a positive whole number, not \"$value\""
        }
        dict set found $key [expr {$value}]
    }
    foreach key {count_width periods} {
        if {![dict exists $found $key]} {
            refuse "$path has no $key line"
        }
    }
    return [dict create width [dict get $found count_width] periods [dict get $found periods]]
}

# Prepare a Yosys run folder: the parameters and a link to the kit's liberty
proc riot::gates::setup {sizesPath folder} {
    variable liberty
    set sizes [sizes $sizesPath]
    set library [kit_file $liberty]
    if {![file readable $library]} {
        refuse "cannot read $library (the kit's liberty)"
    }
    file mkdir $folder
    set link [file join $folder cells.lib]
    file delete $link
    file link -symbolic $link $library
    set channel [open [file join $folder sizes.ys] w]
    puts $channel "# Readout parameters from $sizesPath"
    puts $channel "chparam -set W [dict get $sizes width] -set M [dict get $sizes periods] readout"
    close $channel
    return $sizes
}

# Read the pin order of every cell from the kit's .subckt lines
proc riot::gates::kit_pins {path} {
    set text [read_text $path "the kit's cell library"]
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name pins]} {
            set current $name
            dict set cells $name [regexp -all -inline {\S+} $pins]
        } elseif {$current ne "" && [regexp {^\+(.*)$} $line -> more]} {
            dict lappend cells $current {*}[regexp -all -inline {\S+} $more]
        } else {
            set current ""
        }
    }
    if {![dict size $cells]} {
        refuse "$path has no .subckt line"
    }
    return $cells
}

# Split Verilog text into tokens, each with its line number
proc riot::gates::tokens {text} {
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
    set tokens {}
    set number 0
    set comment 0
    foreach line [split $text \n] {
        incr number

        # Drop block and line comments
        if {$comment} {
            set end [string first */ $line]
            if {$end < 0} {
                continue
            }
            set line [string range $line $end+2 end]
            set comment 0
        }
        while {[regexp {^(.*?)/\*(.*)$} $line -> before after]} {
            if {[string first // $before] >= 0} {
                break
            }
            set end [string first */ $after]
            if {$end < 0} {
                set line $before
                set comment 1
                break
            }
            set line "$before [string range $after $end+2 end]"
        }
        regsub {//.*$} $line {} line

        foreach token [regexp -all -inline $pattern $line] {
            lappend tokens [list $number $token]
        }
    }
    return $tokens
}

# Take the next token of the netlist being read, or check it is the expected one
proc riot::gates::take {{expected ""}} {
    variable reader
    if {$reader(position) >= [llength $reader(tokens)]} {
        refuse "netlist ends early[expr {$expected eq "" ? "" : ", where \"$expected\" was due"}]"
    }
    lassign [lindex $reader(tokens) $reader(position)] number token
    incr reader(position)
    if {$expected ne "" && $token ne $expected} {
        refuse "netlist line $number: \"$token\" where \"$expected\" was due"
    }
    return $token
}

# Look at the next token without taking it
proc riot::gates::peek {} {
    variable reader
    return [lindex $reader(tokens) $reader(position) 1]
}

# Give the line of the token read last
proc riot::gates::here {} {
    variable reader
    return [lindex $reader(tokens) [expr {max($reader(position) - 1, 0)}] 0]
}

# Read a comma-separated list up to its closing token, one item at a time
proc riot::gates::items {closing what script} {
    while {1} {
        uplevel 1 $script
        set token [take]
        if {$token eq $closing} {
            return
        }
        if {$token ne ","} {
            refuse "netlist line [here]: cannot read \"$token\" in $what"
        }
    }
}

# Read one declaration of ports or wires
proc riot::gates::declaration {kind nets} {
    set low 0
    set high 0
    set bus 0
    if {[peek] eq "\["} {
        take
        set high [take]
        take :
        set low [take]
        take \]
        if {![string is integer -strict $high] || ![string is integer -strict $low]} {
            refuse "netlist line [here]: cannot read the range of a $kind"
        }
        set bus 1
    }
    items {;} "a $kind declaration" {
        set name [string trimleft [take] \\]
        if {![regexp {^[A-Za-z_]} $name]} {
            refuse "netlist line [here]: cannot read \"$name\" as a $kind name"
        }
        if {$kind ne "wire"} {
            dict set nets $name direction $kind
        }
        dict set nets $name low [expr {min($low, $high)}]
        dict set nets $name high [expr {max($low, $high)}]
        if {![dict exists $nets $name bus] || $bus} {
            dict set nets $name bus $bus
        }
    }
    return $nets
}

# Read one cell instance with named pins, each on a net or one bit of a bus
proc riot::gates::instance {cell number} {
    set name [string trimleft [take] \\]
    if {![regexp {^[A-Za-z_]} $name]} {
        refuse "netlist line $number: cannot read \"$name\" as the name of a $cell instance"
    }
    take (
    set connections [dict create]
    if {[peek] eq ")"} {
        take
        take {;}
        return [dict create name $name cell $cell line $number connections $connections]
    }
    items ) "instance $name" {
        take .
        set pin [take]
        take (
        set net ""
        set token [take]
        if {$token ne ")"} {
            set net [string trimleft $token \\]
            if {![regexp {^[A-Za-z_]} $net]} {
                refuse "netlist line [here]: pin $pin of $name takes \"$token\", which is not a net"
            }
            set token [take]
            if {$token eq "\["} {
                set bit [take]
                take \]
                if {![string is integer -strict $bit]} {
                    refuse "netlist line [here]: pin $pin of $name takes a part of $net, not one bit"
                }
                set net "$net $bit"
                set token [take]
            }
            if {$token ne ")"} {
                refuse "netlist line [here]: cannot read \"$token\" on pin $pin of $name"
            }
        }
        if {[dict exists $connections $pin]} {
            refuse "netlist line [here]: pin $pin of $name is connected twice"
        }
        dict set connections $pin $net
    }
    take {;}
    return [dict create name $name cell $cell line $number connections $connections]
}

# Read a flat gate netlist: the ports, the declared nets and the cell instances
proc riot::gates::parse {text} {
    variable reader
    array set reader [list tokens [tokens $text] position 0]
    set found 0
    set ports {}
    set nets [dict create]
    set instances {}
    while {$reader(position) < [llength $reader(tokens)]} {
        set token [take]
        set number [here]
        if {$token ne "module"} {
            refuse "netlist line $number: cannot read \"$token\" outside a module"
        }
        set module [string trimleft [take] \\]
        if {$module ne "readout"} {
            refuse "netlist line $number: module $module is not the flat readout, the only module read"
        }
        if {$found} {
            refuse "netlist line $number: module readout is given twice"
        }
        set found 1
        take (
        items ) "the port list" {
            lappend ports [string trimleft [take] \\]
        }
        take {;}

        # Read the body up to endmodule
        while {[set token [take]] ne "endmodule"} {
            set number [here]
            switch -regexp -- $token {
                {^(input|output|inout|wire)$} {
                    set nets [declaration $token $nets]
                }
                {^assign$} {
                    refuse "netlist line $number: an assign is not read; only cell instances are"
                }
                {^(reg|always|initial|parameter|localparam|defparam|integer|supply[01]|tri|specify|generate|function|task)$} {
                    refuse "netlist line $number: cannot read \"$token\""
                }
                {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} {
                    lappend instances [instance [string trimleft $token \\] $number]
                }
                default {
                    refuse "netlist line $number: cannot read \"$token\""
                }
            }
        }
    }
    if {!$found} {
        refuse "netlist has no module readout"
    }
    return [dict create ports $ports nets $nets instances $instances]
}

# Name one net bit as an ngspice node, the ports in capitals
proc riot::gates::node {nets net where} {
    lassign $net name bit
    if {![dict exists $nets $name]} {
        refuse "$where: net $name is not declared"
    }
    set declared [dict get $nets $name]
    if {[dict get $declared bus]} {
        if {$bit eq ""} {
            refuse "$where: net $name is a bus, where one bit was due"
        }
        if {$bit < [dict get $declared low] || $bit > [dict get $declared high]} {
            refuse "$where: net $name has no bit $bit"
        }
    } elseif {$bit ne ""} {
        refuse "$where: net $name is not a bus, but bit $bit of it is taken"
    }
    if {[dict exists $declared direction]} {
        return [string toupper $name]$bit
    }

    # Map Yosys's bus bits and numbered nets to plain names
    set plain [string trim [regsub -all {[^A-Za-z0-9_]+} "$name $bit" _] _]
    if {![regexp {^[A-Za-z]} $plain]} {
        set plain n$plain
    }
    return [string tolower $plain]
}

# Check the ports: inputs en, clk and cco, outputs done and the word of the sizes' width
proc riot::gates::check_ports {parsed width} {
    variable inputs
    set nets [dict get $parsed nets]
    set wanted [concat $inputs done word]
    if {[lsort [dict get $parsed ports]] ne [lsort $wanted]} {
        refuse "netlist ports are [join [dict get $parsed ports] {, }], not [join $wanted {, }]"
    }
    foreach port $wanted {
        set direction [expr {$port in $inputs ? "input" : "output"}]
        if {![dict exists $nets $port direction] || [dict get $nets $port direction] ne $direction} {
            refuse "port $port is not declared an $direction"
        }
    }
    set word [dict get $nets word]
    if {![dict get $word bus] || [dict get $word low] != 0 || [dict get $word high] != $width - 1} {
        refuse "netlist word is not \[[expr {$width - 1}]:0\] as the sizes give"
    }
}

# Write the readout subcircuit from the parsed netlist and the kit's pin orders
proc riot::gates::subcircuit {parsed kit width header} {
    variable supplies
    variable tie
    check_ports $parsed $width
    set nets [dict get $parsed nets]
    set ports [list VDD VSS EN CLK CCO DONE]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend ports WORD$bit
    }

    # Reserve the supply and ground names, then give each net bit its own node
    set owners [dict create vdd supply vss supply 0 ground gnd ground]
    set lines [list $header ".subckt readout [join $ports]"]
    set count 0
    foreach instance [dict get $parsed instances] {
        set cell [dict get $instance cell]
        set where "netlist line [dict get $instance line]: [dict get $instance name]"
        if {![dict exists $kit $cell]} {
            refuse "$where: the kit has no cell $cell"
        }
        set connections [dict get $instance connections]
        set pins [dict get $kit $cell]
        foreach pin [dict keys $connections] {
            if {$pin ni $pins} {
                refuse "$where: $cell has no pin $pin"
            }
            if {[dict exists $supplies $pin]} {
                refuse "$where: supply pin $pin is connected in the netlist, where the SPICE view ties it"
            }
        }
        incr count
        set nodes {}
        foreach pin $pins {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            set net ""
            if {[dict exists $connections $pin]} {
                set net [dict get $connections $pin]
            }
            set node ""
            if {$net ne ""} {
                set node [node $nets $net $where]
            } elseif {$cell eq $tie && $pin in {HI LO} && [dict size [dict filter $connections value ?*]] == 1} {
                # Give a tie cell's unused output a node of its own, since hilomap connects only one of HI and LO
                set net "$pin of X$count"
                set node unused_x${count}_[string tolower $pin]
            }
            if {$node ne ""} {
                set key [string tolower $node]
                if {[dict exists $owners $key] && [dict get $owners $key] ne $net} {
                    refuse "$where: net \"[dict get $owners $key]\" and net \"$net\" would share the node $node"
                }
                dict set owners $key $net
                lappend nodes $node
                continue
            }
            refuse "$where: pin $pin of $cell is not connected"
        }
        lappend lines "X$count [join $nodes] $cell"
    }
    if {$count == 0} {
        refuse "netlist has no cell instance"
    }
    lappend lines ".ends readout"
    return [join $lines \n]\n
}

# Read each cell's pin directions and the arcs that carry a change from an input to an output without a clock edge
#
# The asynchronous clear and preset arcs are kept, because a flip-flop whose
# output clears it through logic switches with no clock edge. Only the lines
# that open or close a group or give a direction, a related pin or a timing
# type are read, which brings the kit's 13 MB liberty down to about 1.4 s.
proc riot::gates::liberty_arcs {path} {
    variable arcs_read
    if {[info exists arcs_read($path)]} {
        return $arcs_read($path)
    }
    set text [read_text $path "the kit's liberty"]
    set passing {combinational combinational_rise combinational_fall three_state_enable three_state_disable
        three_state_enable_rise three_state_enable_fall three_state_disable_rise three_state_disable_fall clear preset}
    set cells [dict create]
    set groups {}
    set cell ""
    set pin ""
    set comment 0
    set lines [split $text \n]
    foreach index [lsearch -all -regexp $lines {[{}]|direction|related_pin|timing_type|/\*|\*/}] {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]

        # Drop comments
        if {$comment} {
            set end [string first */ $line]
            if {$end < 0} {
                continue
            }
            set line [string range $line $end+2 end]
            set comment 0
        }
        regsub -all {/\*.*?\*/} $line {} line
        if {[regexp {^(.*?)/\*} $line -> line]} {
            set comment 1
        }

        # Open a group, close one, or take an attribute of the group open
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$} $line -> kind names]} {
            set names [regexp -all -inline {[^\s",]+} $names]
            switch -- $kind {
                cell {
                    if {$cell ne ""} {
                        refuse "$path line $number: cell [lindex $names 0] opens inside cell $cell"
                    }
                    set cell [lindex $names 0]
                    dict set cells $cell [dict create pins {} arcs {}]
                }
                pin {
                    if {$cell eq ""} {
                        refuse "$path line $number: a pin group outside a cell"
                    }
                    set pin $names
                }
                timing {
                    set related {}
                    set type combinational
                }
            }
            lappend groups [list $kind $number]
        } elseif {[regexp {^\s*\}\s*$} $line]} {
            if {![llength $groups]} {
                refuse "$path line $number: a closing brace with no group open"
            }
            set kind [lindex $groups end 0]
            set groups [lrange $groups 0 end-1]
            switch -- $kind {
                cell {
                    set cell ""
                }
                pin {
                    set pin ""
                }
                timing {
                    if {$pin ne "" && $type in $passing} {
                        set arcs [dict get $cells $cell arcs]
                        foreach output $pin {
                            foreach input $related {
                                lappend arcs [list $input $output]
                            }
                        }
                        dict set cells $cell arcs $arcs
                    }
                }
            }
        } elseif {[regexp {^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;\s*$} $line -> name value]} {
            set kind [lindex $groups end 0]
            if {$kind eq "pin" && $name eq "direction"} {
                foreach each $pin {
                    dict set cells $cell pins $each $value
                }
            } elseif {$kind eq "timing" && $name eq "related_pin"} {
                set related [regexp -all -inline {\S+} $value]
            } elseif {$kind eq "timing" && $name eq "timing_type"} {
                set type $value
            }
        } elseif {[regexp {[{}]} $line]} {
            refuse "$path line $number: cannot read \"[string trim $line]\""
        }
    }
    if {[llength $groups]} {
        lassign [lindex $groups end] kind number
        refuse "$path ends inside the $kind group opened on line $number"
    }
    if {![dict size $cells]} {
        refuse "$path has no cell group"
    }
    dict for {name cell} $cells {
        dict set cells $name arcs [lsort -unique [dict get $cell arcs]]
    }
    set arcs_read($path) $cells
    return $cells
}

# Refuse a netlist whose cells close a combinational loop, naming the loop's instances
#
# Every arc of an instance joins the net on its input to the net on its
# output, and a depth-first search over these joins looks for a net that is
# reached again while it is still on the search path.
proc riot::gates::check_loops {parsed cells} {
    set instances [dict get $parsed instances]
    set fanout [dict create]
    set arcs 0
    set index 0
    foreach instance $instances {
        set cell [dict get $instance cell]
        set where "netlist line [dict get $instance line]: [dict get $instance name]"
        if {![dict exists $cells $cell]} {
            refuse "$where: the kit's liberty has no cell $cell"
        }
        set connections [dict filter [dict get $instance connections] value ?*]
        set pins [dict get $cells $cell pins]
        foreach pin [dict keys $connections] {
            if {![dict exists $pins $pin]} {
                refuse "$where: $cell has no pin $pin in the kit's liberty"
            }
        }
        foreach arc [dict get $cells $cell arcs] {
            lassign $arc input output
            if {[dict exists $connections $input] && [dict exists $connections $output]} {
                dict lappend fanout [dict get $connections $input] [list $index [dict get $connections $output]]
                incr arcs
            }
        }
        incr index
    }

    # Search from every net in turn, keeping the path as arcs taken and the nets on it
    set done [dict create]
    foreach start [dict keys $fanout] {
        if {[dict exists $done $start]} {
            continue
        }
        set stack [list [list $start 0]]
        set path {}
        set onPath [dict create $start 0]
        while {[llength $stack]} {
            lassign [lindex $stack end] net next
            set edges [expr {[dict exists $fanout $net] ? [dict get $fanout $net] : {}}]
            if {$next >= [llength $edges]} {
                dict set done $net 1
                dict unset onPath $net
                set stack [lrange $stack 0 end-1]
                set path [lrange $path 0 end-1]
                continue
            }
            lset stack end 1 [expr {$next + 1}]
            lassign [lindex $edges $next] instance target
            if {[dict exists $onPath $target]} {
                set loop [concat [lrange $path [dict get $onPath $target] end] $instance]
                refuse [loop_message $instances $loop]
            }
            if {[dict exists $done $target]} {
                continue
            }
            lappend path $instance
            dict set onPath $target [llength $path]
            lappend stack [list $target 0]
        }
    }
    return $arcs
}

# Name a loop from the instance the netlist gives first
proc riot::gates::loop_message {instances loop} {
    set first [lsearch -exact $loop [tcl::mathfunc::min {*}$loop]]
    set loop [concat [lrange $loop $first end] [lrange $loop 0 $first-1]]
    set names [lmap index $loop {
        set instance [lindex $instances $index]
        string cat [dict get $instance name] " ([dict get $instance cell])"
    }]
    set start [lindex $instances [lindex $loop 0]]
    if {[llength $names] == 1} {
        set through [lindex $names 0]
    } else {
        set through "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    return "netlist line [dict get $start line]: a combinational loop runs through $through"
}

# Read a gate netlist and check it for loops against the kit's liberty
proc riot::gates::check {netlistPath} {
    variable liberty
    set parsed [parse [read_text $netlistPath "the gate netlist"]]
    return [check_loops $parsed [liberty_arcs [kit_file $liberty]]]
}

# Convert a Yosys gate netlist into the readout's SPICE view, writing nothing on a refusal
proc riot::gates::spice {sizesPath netlistPath outputPath} {
    variable kit_cells
    variable liberty
    set sizes [sizes $sizesPath]
    set parsed [parse [read_text $netlistPath "the gate netlist"]]
    set kit [kit_pins [kit_file $kit_cells]]
    set width [dict get $sizes width]
    set header "* Generated by make readout from rtl/readout.v for W = $width and M = [dict get $sizes periods] ($sizesPath); do not edit"
    set text [subcircuit $parsed $kit $width $header]
    check_loops $parsed [liberty_arcs [kit_file $liberty]]
    set partial $outputPath.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $outputPath
    return [llength [dict get $parsed instances]]
}

proc riot::gates::usage {} {
    puts stderr "usage: tclsh bin/readout-gates setup SIZES FOLDER"
    puts stderr "       tclsh bin/readout-gates spice SIZES NETLIST OUTPUT"
}

proc riot::gates::main {arguments} {
    set command [lindex $arguments 0]
    set counts {setup 3 spice 4}
    if {![dict exists $counts $command] || [llength $arguments] != [dict get $counts $command]} {
        usage
        return 2
    }
    if {[catch {
        if {$command eq "setup"} {
            lassign $arguments - sizesPath folder
            set sizes [setup $sizesPath $folder]
            puts "readout-gates: W = [dict get $sizes width], M = [dict get $sizes periods] into $folder/sizes.ys"
        } else {
            lassign $arguments - sizesPath netlistPath outputPath
            set count [spice $sizesPath $netlistPath $outputPath]
            puts "readout-gates: wrote $count cells into $outputPath"
        }
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "RIOT"} {
            puts stderr "readout-gates: refused: $message"
            return 1
        }
        return -options $options $message
    }
    return 0
}
