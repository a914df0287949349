# Layout toy cell

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root layout lib.tcl]

if {[catch {
    # Read the schematic
    set circuit [riot::layout::read_spice [file join $here layout_toy.spice] layout_toy]
    riot::layout::begin layout_toy [file join $root build layout_toy] $circuit

    # Place the n-channel row with its channel on top
    riot::layout::row nmos {tap:psub:VSS XM1 XM3 XM5} -x 0 -y 0 -side up -same 0 -gap 0.5

    # Place the p-channel row above it, facing the same channel
    riot::layout::row pmos {XM2 XM4 tap:nwell:VDD} -above nmos -share 1 -same 0 -gap 0.5 -tracks 10

    # Lay the capacitor over both rows, reached from its top edge
    riot::layout::cap XC1 0 -16 -anchor lowerleft -channel nmos -edge top

    # Route, check and write
    riot::layout::route
    set errors [riot::layout::finish [file join $root build layout_toy layout_toy.gds]]
} message]} {
    puts stderr "layout_toy: $::errorInfo"
    exit 1
}
exit [expr {$errors > 0}]
