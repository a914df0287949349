# Layout MIM capacitors

# Place a MIM capacitor from the circuit at a point
#
# The point is the cap's centre, or with -anchor lowerleft the lower left
# corner of its metal3. The cap is drawn on metal3 and metal4, over rows and
# channels alike, since these use metal1 and metal2 only. Both plates are
# reached on metal4 from the plate edge given by -edge (top or bottom; by
# default the one facing the channel of row -channel), and their via stacks
# land in that channel clear of every capacitor.
proc riot::layout::cap {member x y args} {
    variable circuit
    variable rows
    variable caps
    set options [dict merge {-channel {} -anchor center -edge {}} $args]
    set instance [dict get $circuit instances $member]
    set model [dict get $instance model]
    if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "$member: $model is not a MIM capacitor"
    }
    set values [dict get $instance values]
    set width [microns [dict get $values w]]
    set length [microns [dict get $values l]]
    lassign [dict get $instance nets] top_net bottom_net
    say "cap $member: $width x $length um, $top_net over $bottom_net"

    # Generate and place the capacitor
    set drawn [generate $model [list w $width l $length nx 1 ny 1 bconnect 1 tconnect 1]]
    set rects [dict get $drawn rects]
    if {[dict get $options -anchor] eq "lowerleft"} {
        lassign [extent $rects] x1 y1
        set x [expr {$x - $x1}]
        set y [expr {$y - $y1}]
    }
    place_cell [dict get $drawn cell] $member $x $y
    set placed [shift [extent $rects] $x $y]
    say "cap $member: box [lmap value $placed {on_grid $value}]"

    # Reach the top plate and the bottom plate's metal4 strip
    set plate [shift [lindex [shapes [layer_rects $rects {mimcapcontact}]] 0] $x $y]
    set strip [shift [lindex [shapes [layer_rects $rects {via3}]] 0] $x $y]
    set channel [dict get $options -channel]
    switch [dict get $options -edge] {
        top {set edge 3}
        bottom {set edge 1}
        {} {set edge [expr {[dict get $rows $channel side] eq "down" ? 1 : 3}]}
        default {error "$member: -edge is [dict get $options -edge], not top or bottom"}
    }
    set top_x [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    set bottom_x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    add_pin $top_net metal4 $top_x [lindex $plate $edge] $channel $member.top
    add_pin $bottom_net metal4 $bottom_x [lindex $strip $edge] $channel $member.bottom

    # Keep unrelated metal3 1.34 um from the top plate (capm.11)
    set guarded [grow $placed 1.2]
    dict set caps $member [dict create box $placed guarded $guarded]
    return $placed
}
