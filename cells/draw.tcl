# ----------------------------------------------------------------------------
# draw.tcl : Magic drawing helpers shared by every generator
# ----------------------------------------------------------------------------

namespace eval enamel {

    # ========================================================================
    # Device row rules (um)
    # ========================================================================

    variable contact      0.17
    variable gate_gap     0.06
    variable region       0.29
    variable endcap       0.13
    variable pc_gap       {n 0.19 p 0.235}
    variable li_overhang  0.08
    variable m1_strip     0.26
    variable bus_width    0.30
    variable bus_pitch    0.46
    variable via_size     0.26
    variable twin         {}
}

# ============================================================================
# Painting
# ============================================================================

proc enamel::rect {layer x1 y1 x2 y2} {
    variable twin
    set x1 [enamel::snap $x1]
    set y1 [enamel::snap $y1]
    set x2 [enamel::snap $x2]
    set y2 [enamel::snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {[llength $twin]} {
        lassign $twin cx cy
        set x1 [enamel::snap [expr {2 * $cx - $x1}]]
        set y1 [enamel::snap [expr {2 * $cy - $y1}]]
        set x2 [enamel::snap [expr {2 * $cx - $x2}]]
        set y2 [enamel::snap [expr {2 * $cy - $y2}]]
        box values ${x2}um ${y2}um ${x1}um ${y1}um
        paint $layer
    }
}

# Paints each rectangle of the script and its copy turned by 180 degrees
# about cx cy. The centre must lie on a half step of the grid, so that a
# turned rectangle lands exactly on the grid.
proc enamel::turned {cx cy script} {
    variable twin
    variable mfg_grid
    foreach c [list $cx $cy] {
        set steps [expr {2 * $c / $mfg_grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "turned: centre $cx $cy is off the half grid"
        }
    }
    set twin [list $cx $cy]
    try {
        uplevel 1 $script
    } finally {
        set twin {}
    }
}

# Via1 with its metal1 and metal2 landing pads, centred on x y. Magic
# draws a via as the 0.26 um overlap of both metals and cuts it in GDS.
proc enamel::via1 {x y} {
    set half 0.13
    enamel::rect via1   [expr {$x - $half}] [expr {$y - $half}] \
                        [expr {$x + $half}] [expr {$y + $half}]
    enamel::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] \
                        [expr {$x + 0.13}] [expr {$y + 0.16}]
    enamel::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] \
                        [expr {$x + 0.16}] [expr {$y + 0.15}]
}

# Local interconnect to metal1, centred on x y, for the end of a gate strap.
# The metal1 itself comes from the via or the wire that lands there.
proc enamel::li_to_m1 {x y} {
    set half [expr {0.17 / 2}]
    enamel::rect locali [expr {$x - $half}] [expr {$y - 0.165}] \
                        [expr {$x + $half}] [expr {$y + 0.165}]
    enamel::rect mcon   [expr {$x - $half}] [expr {$y - $half}] \
                        [expr {$x + $half}] [expr {$y + $half}]
}

# Local interconnect to metal2, centred on x y, for gate straps
proc enamel::li_to_m2 {x y} {
    enamel::li_to_m1 $x $y
    enamel::via1 $x $y
}

# Abutment box from the origin, written to GDS as the boundary layer 235/4
proc enamel::outline {width height} {
    variable mfg_grid
    set x2 [expr {round($width / $mfg_grid)}]
    set y2 [expr {round($height / $mfg_grid)}]
    property FIXED_BBOX "0 0 $x2 $y2"
}

# Magic DRC of the loaded cell: one {count why x y} for each rule broken,
# x y in um being the lower-left corner of its first box
proc enamel::drc_errors {} {
    select top cell
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        set corner {}
        foreach value [lrange [lindex $boxes 0] 0 1] {
            lappend corner [format %.3f [expr {$value * 0.005}]]
        }
        lappend errors [list [llength $boxes] $why {*}$corner]
    }
    return $errors
}

# ============================================================================
# Pins
# ============================================================================

proc enamel::pin {name layer x1 y1 x2 y2 {use signal}} {
    enamel::rect $layer $x1 $y1 $x2 $y2
    box values [enamel::snap $x1]um [enamel::snap $y1]um \
               [enamel::snap $x2]um [enamel::snap $y2]um
    label $name c $layer
    port make
    port use $use
    port class inout
}

# ============================================================================
# Device row
# ============================================================================

# A row of fingers on one diffusion strip. gates holds {net side} for each
# finger (side top, bottom or none gives where its poly contact sits), and
# regions holds {net side} for each source or drain strip (side gives the
# direction its metal1 strip leaves in). Returns a dict of the geometry.
proc enamel::row {type x0 y0 wf l gates regions} {
    variable contact
    variable gate_gap
    variable region
    variable endcap
    variable li_overhang
    variable m1_strip

    set fingers [llength $gates]
    if {[llength $regions] != $fingers + 1} {
        error "row: $fingers fingers need [expr {$fingers + 1}] regions"
    }
    switch -- $type {
        n {set diff ndiff; set fet nfetlvt; set diffc ndc}
        p {set diff pdiff; set fet pfetlvt; set diffc pdc}
        default {error "row: type must be n or p, got $type"}
    }
    set pitch [expr {$l + $region}]
    set length [expr {$fingers * $pitch + $region}]
    set top [expr {$y0 + $wf}]
    set pc_gap [dict get $enamel::pc_gap $type]
    set pc_reach [expr {$pc_gap + $contact + 0.08}]

    enamel::rect $diff $x0 $y0 [expr {$x0 + $length}] $top

    # Gates
    set gate_x {}
    for {set i 0} {$i < $fingers} {incr i} {
        lassign [lindex $gates $i] net side
        set gx [expr {$x0 + $region + $i * $pitch}]
        lappend gate_x $gx
        set low  [expr {$y0 - $endcap}]
        set high [expr {$top + $endcap}]
        if {$side eq "top"}    {set high [expr {$top + $pc_reach}]}
        if {$side eq "bottom"} {set low  [expr {$y0 - $pc_reach}]}
        enamel::rect poly $gx $low [expr {$gx + $l}] $high
        enamel::rect $fet $gx $y0 [expr {$gx + $l}] $top
        set cx1 [expr {$gx + ($l - $contact) / 2}]
        set cx2 [expr {$cx1 + $contact}]
        if {$side eq "top"} {
            enamel::rect pc $cx1 [expr {$top + $pc_gap}] \
                $cx2 [expr {$top + $pc_gap + $contact}]
        } elseif {$side eq "bottom"} {
            enamel::rect pc $cx1 [expr {$y0 - $pc_gap - $contact}] \
                $cx2 [expr {$y0 - $pc_gap}]
        }
    }

    # Source and drain strips
    set region_x {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set rx [expr {$x0 + $j * $pitch}]
        lappend region_x $rx
        set cx1 [expr {$rx + $gate_gap}]
        set cx2 [expr {$cx1 + $contact}]
        set cy1 [expr {$y0 + $gate_gap}]
        set cy2 [expr {$top - $gate_gap}]
        enamel::rect $diffc $cx1 $cy1 $cx2 $cy2
        enamel::rect locali $cx1 [expr {$cy1 - $li_overhang}] \
            $cx2 [expr {$cy2 + $li_overhang}]
        enamel::rect mcon $cx1 $cy1 $cx2 $cy2
        set mx [expr {$rx + ($region - $m1_strip) / 2}]
        enamel::rect metal1 $mx $y0 [expr {$mx + $m1_strip}] $top
    }

    return [dict create x0 $x0 y0 $y0 x1 [expr {$x0 + $length}] \
        y1 $top pitch $pitch gate_x $gate_x region_x $region_x \
        gate_top [expr {$top + $pc_gap + $contact / 2}] \
        gate_bottom [expr {$y0 - $pc_gap - $contact / 2}]]
}

# Metal1 strip of region j from the row edge to a bus at y, with its via
proc enamel::strip_to_bus {row j y} {
    variable region
    variable m1_strip
    set rx [lindex [dict get $row region_x] $j]
    set mx [expr {$rx + ($region - $m1_strip) / 2}]
    set cx [expr {$rx + $region / 2}]
    set y0 [dict get $row y0]
    set y1 [dict get $row y1]
    if {$y > $y1} {
        enamel::rect metal1 $mx $y0 [expr {$mx + $m1_strip}] [expr {$y + 0.16}]
    } else {
        enamel::rect metal1 $mx [expr {$y - 0.16}] [expr {$mx + $m1_strip}] $y1
    }
    enamel::via1 $cx $y
}

# Horizontal local-interconnect strap over the poly contacts of one side
proc enamel::gate_strap {row y x1 x2} {
    variable contact
    set half [expr {$contact / 2}]
    enamel::rect locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Horizontal metal2 bus, centred on y
proc enamel::bus {y x1 x2} {
    variable bus_width
    set half [expr {$bus_width / 2}]
    enamel::rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
