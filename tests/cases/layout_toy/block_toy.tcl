# Layout toy with a block

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root layout lib.tcl]

if {[catch {
    # Read the schematic and register the toy cell drawn before
    set circuit [riot::layout::read_spice [file join $here block_toy.spice] block_toy]
    riot::layout::begin block_toy [file join $root build block_toy] $circuit
    riot::layout::use_block layout_toy [file join $root build layout_toy]

    # Place the inverter with its channel on top
    riot::layout::row inverter {tap:psub:VSS XM1 XM2 tap:nwell:VDD} -x 0 -y 0 -side up -same 0 -gap 0.5

    # Place the toy cell above it, facing the same channel
    riot::layout::row toy {XT} -above inverter -share 1 -x 2 -tracks 7 -spacing 0.3

    # Route, check and write
    riot::layout::route
    set errors [riot::layout::finish [file join $root build block_toy block_toy.gds]]
    riot::layout::write_lef [file join $root build block_toy block_toy.lef]
} message]} {
    puts stderr "block_toy: $::errorInfo"
    exit 1
}
exit [expr {$errors > 0}]
