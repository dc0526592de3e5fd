# ----------------------------------------------------------------------------
# ccpair.tcl : common-centroid pair with dummies generator
# ----------------------------------------------------------------------------

namespace eval ccpair {}

enamel::family ccpair {type w l f pattern} {
    {type    enum {n p}}
    {w       real 0.42}
    {l       real 0.35}
    {f       even 2}
    {pattern enum {abba abab}}
}
enamel::matched ccpair {DA DB GA GB}

# ============================================================================
# Finger order
# ============================================================================

# The pair is drawn as two rows, the lower row being the upper one turned
# by 180 degrees with A and B exchanged, so that side B and its wiring are
# the exact image of side A. Units of two fingers share a drain. Returns
# the unit letters of the upper row from left to right.
proc ccpair::units {f pattern} {
    set per_row [expr {$f / 4}]
    switch -- $pattern {
        abba {
            if {$f % 8 != 0} {
                error "ccpair: pattern abba needs f to be a multiple of 8, got $f"
            }
            return [lrepeat [expr {$per_row / 2}] A B B A]
        }
        abab {
            if {$f % 4 != 0} {
                error "ccpair: pattern abab needs f to be a multiple of 4, got $f"
            }
            return [lrepeat $per_row A B]
        }
    }
}

proc ccpair::check {params} {
    set params [enamel::check ccpair $params]
    dict with params {}
    ccpair::units $f $pattern
    enamel::finger_width ccpair w/f $w $f
    return $params
}

# ============================================================================
# Layout
# ============================================================================

proc ccpair::draw {name params} {
    set params [ccpair::check $params]
    dict with params {}
    set wf [enamel::finger_width ccpair w/f $w $f]
    set units [concat {*}[ccpair::units $f $pattern]]
    lassign [enamel::sides $type] -> rail ring

    # Upper row, dummies at both ends. Gates of A have their contacts on
    # the outer edge and gates of B on the inner edge.
    set gates [list [list $rail bottom]]
    set regions {S S}
    foreach unit $units {
        set side [expr {$unit eq "A" ? "top" : "bottom"}]
        lappend gates [list G$unit $side] [list G$unit $side]
        lappend regions D$unit S
    }
    lappend gates [list $rail top]
    lappend regions S
    set fingers [llength $gates]
    set pitch [expr {$l + $enamel::region}]
    set length [expr {$fingers * $pitch + $enamel::region}]

    # Levels from the centre of the pair. The source bus runs between the
    # rows, the drain buses and joins are placed outside.
    set pc_gap [dict get $enamel::pc_gap $type]
    set half_c [expr {$enamel::contact / 2}]
    set row_y   0.8
    set y_outer [expr {$row_y + $wf + $pc_gap + $half_c}]
    set y_inner [expr {$row_y - $pc_gap - $half_c}]
    set y_near  [expr {$row_y + $wf + 0.8}]
    set y_far   [expr {$y_near + $enamel::bus_pitch}]
    set x_gate  [expr {-$length / 2 - 0.5}]
    set x_drain [expr {$x_gate - $enamel::bus_pitch}]
    set space 0.3
    set margin [enamel::ring_margin $ring]
    set width  [enamel::grid_up [expr {2 * (-$x_drain + 0.13 + $space + $margin)}]]
    set height [enamel::grid_up [expr {2 * ($y_far + 0.16 + $space + $margin)}]]
    set cx [expr {$width / 2}]
    set cy [expr {$height / 2}]
    set ix1 [expr {$margin}]
    set iy1 [expr {$margin}]
    set ix2 [expr {$width - $margin}]
    set iy2 [expr {$height - $margin}]

    cellname create $name
    load $name

    enamel::turned $cx $cy {
        set row [enamel::row $type [expr {$cx - $length / 2}] [expr {$cy + $row_y}] \
            $wf $l $gates $regions]
        set region_x [dict get $row region_x]
        set gate_x [dict get $row gate_x]

        # Strips to their buses
        set bus_y [dict create S $cy DA [expr {$cy + $y_near}] DB [expr {$cy + $y_far}]]
        set ends {}
        set j 0
        foreach net $regions {
            enamel::strip_to_bus $row $j [dict get $bus_y $net]
            dict lappend ends $net [expr {[lindex $region_x $j] + $enamel::region / 2}]
            incr j
        }
        set da_end [expr {[tcl::mathfunc::max {*}[dict get $ends DA]] + 0.16}]
        set db_end [expr {[tcl::mathfunc::min {*}[dict get $ends DB]] - 0.16}]
        enamel::bus [expr {$cy + $y_near}] 0 $da_end
        enamel::bus [expr {$cy + $y_far}] $db_end [expr {$cx - $x_drain + 0.16}]

        # Gate straps of the upper row, dummies to the ring
        set half_l [expr {$l / 2}]
        set over [expr {$half_c + $enamel::li_overhang}]
        set a_last [lindex $gate_x [lindex [lsearch -all -index 0 $gates GA] end]]
        set b_first [lindex $gate_x [lsearch -index 0 $gates GB]]
        enamel::gate_strap $row [expr {$cy + $y_outer}] [expr {$cx + $x_gate}] \
            [expr {$a_last + $half_l + $over}]
        enamel::gate_strap $row [expr {$cy + $y_inner}] \
            [expr {$b_first + $half_l - $over}] [expr {$cx - $x_gate}]
        enamel::li_to_m1 [expr {$cx + $x_gate}] [expr {$cy + $y_outer}]
        enamel::li_to_m1 [expr {$cx - $x_gate}] [expr {$cy + $y_inner}]
        enamel::gate_strap $row [expr {$cy + $y_inner}] [expr {$ix1 - 0.1}] \
            [expr {[lindex $gate_x 0] + $half_l + $over}]
        enamel::gate_strap $row [expr {$cy + $y_outer}] \
            [expr {[lindex $gate_x end] + $half_l - $over}] [expr {$ix2 + 0.1}]

        # Joins of side A on the left, the turn gives those of side B
        enamel::rect metal1 [expr {$cx + $x_gate - 0.13}] [expr {$cy - $y_inner - 0.16}] \
            [expr {$cx + $x_gate + 0.13}] [expr {$cy + $y_outer + 0.16}]
        enamel::via1 [expr {$cx + $x_gate}] [expr {$cy + $y_outer}]
        enamel::rect metal2 0 [expr {$cy + $y_outer - 0.15}] \
            [expr {$cx + $x_gate}] [expr {$cy + $y_outer + 0.15}]
        enamel::rect metal1 [expr {$cx + $x_drain - 0.13}] [expr {$cy - $y_far - 0.16}] \
            [expr {$cx + $x_drain + 0.13}] [expr {$cy + $y_near + 0.16}]
        enamel::via1 [expr {$cx + $x_drain}] [expr {$cy + $y_near}]
        enamel::via1 [expr {$cx + $x_drain}] [expr {$cy - $y_far}]

        enamel::bus $cy 0 $width
    }

    # Ring, outline and pins
    enamel::ring $ring $rail $ix1 $iy1 $ix2 $iy2
    enamel::outline $width $height
    set grid $enamel::pin_width
    foreach {net y} [list DA $y_near GA $y_outer S 0] {
        set y [expr {$cy + $y}]
        enamel::pin $net metal2 0 [expr {$y - 0.15}] $grid [expr {$y + 0.15}]
    }
    foreach {net y} [list DB $y_near GB $y_outer] {
        set y [expr {$cy - $y}]
        enamel::pin $net metal2 [expr {$width - $grid}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    return $name
}

# ============================================================================
# Netlist
# ============================================================================

# Ports {name direction} in port order, then the devices
proc ccpair::netlist {name params} {
    dict with params {}
    lassign [enamel::sides $type] kind rail
    set ports [list {DA out} {DB out} {GA in} {GB in} {S inout} [list $rail inout]]
    set devices [list \
        [enamel::device $name A $kind DA GA S $rail $w $l $f] \
        [enamel::device $name B $kind DB GB S $rail $w $l $f]]
    set finger [expr {double($w) / $f}]
    foreach dummy {DL1 DR1 DL2 DR2} {
        lappend devices [enamel::device $name $dummy $kind S $rail S $rail $finger $l 1]
    }
    return [list $ports $devices]
}
