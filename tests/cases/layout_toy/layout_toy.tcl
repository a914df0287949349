# Layout toy cell

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root layout lib.tcl]

if {[catch {
    # Read the schematic
    set circuit [riot::layout::read_spice [file join $here layout_toy.spice] layout_toy]
    riot::layout::begin layout_toy [file join $root build layout_toy] $circuit

    # Place the n-channel row with its channel below
    riot::layout::row nmos {tap:psub:VSS XM1 XM3 XM5} -x 0 -y 0 -side down

    # Place the p-channel row above it, with its channel on top
    riot::layout::row pmos {XM2 XM4 tap:nwell:VDD} -above nmos -side up

    # Lay the capacitor over both rows
    riot::layout::cap XC1 0 0 -anchor lowerleft -over {nmos pmos} -channel nmos

    # Route, check and write
    riot::layout::route
    set errors [riot::layout::finish [file join $root build layout_toy layout_toy.gds]]
} message]} {
    puts stderr "layout_toy: $::errorInfo"
    exit 1
}
exit [expr {$errors > 0}]
