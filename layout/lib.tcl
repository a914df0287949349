# Riot layout library

namespace eval riot::layout {
    # Manufacturing grid and Magic's internal unit under the kit's magicrc, um
    variable grid 0.005
    variable internal_unit 0.005

    # Drawn via sizes and their metal pads (x by y, um)
    variable via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    variable via_pads {
        mcon {locali {0.25 0.25} metal1 {0.23 0.29}}
        via1 {metal1 {0.26 0.32} metal2 {0.26 0.32}}
        via2 {metal2 {0.37 0.28} metal3 {0.49 0.49}}
        via3 {metal3 {0.38 0.38} metal4 {0.38 0.38}}
    }
    variable min_width {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}

    # Channel rules, on metal1 and metal2 only so that MIMs can lie over channels
    variable stub_width {metal2 0.2 metal4 0.4}
    variable stub_pitch {metal2 0.42 metal4 0.8}
    variable track_width 0.2
    variable track_pitch 0.46
    variable track_gap 0.6
    variable spine_width 0.26
    variable spine_pitch 0.5
    variable label_pitch 0.9
    variable channel_margin 0.25

    # Space between a thick-oxide device and its row neighbours
    variable thick_gap 1.4

    # Model bins in um (lmin lmax wmin)
    variable bins {
        sky130_fd_pr__nfet_01v8 {0.15 100 0.42}
        sky130_fd_pr__pfet_01v8 {0.15 100 0.42}
        sky130_fd_pr__nfet_01v8_lvt {0.15 20.2 0.42}
        sky130_fd_pr__pfet_01v8_lvt {0.35 20.2 0.42}
        sky130_fd_pr__nfet_03v3_nvt {0.5 0.908 0.42}
    }

    # Session state: generated cells and registered blocks
    variable generated {}
    variable blocks {}

    # Cell state
    variable top ""
    variable build ""
    variable circuit {}
    variable devices {}
    variable rows {}
    variable row_order {}
    variable pins {}
    variable caps {}
    variable tracks {}
    variable labels {}
    variable classes {}
}

# Report progress
proc riot::layout::say {text} {
    puts stdout "riot-layout: $text"
    flush stdout
}

# Start a new top cell
proc riot::layout::begin {cell build_folder {circuit {}}} {
    variable top
    variable build
    variable devices
    variable rows
    variable row_order
    variable pins
    variable caps
    variable tracks
    variable labels
    variable classes
    set top $cell
    set build [file normalize $build_folder]
    set riot::layout::circuit $circuit
    set devices {}
    set rows {}
    set row_order {}
    set pins {}
    set caps {}
    set tracks {}
    set labels {}
    set classes {}

    # Clear stale views so nothing is read back from disk
    set folder [file join $build mag]
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder *.mag] {
        file delete $stale
    }
    cd $folder
    snap internal
    load $cell -silent
    box values 0 0 0 0
    say "cell $cell, build folder $build"
}

# Load the steps
namespace eval riot::layout {
    variable folder [file dirname [file normalize [info script]]]
}
foreach riot::layout::step {draw netlist devices place caps route finish} {
    source [file join $riot::layout::folder $riot::layout::step.tcl]
}
