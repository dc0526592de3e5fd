# ----------------------------------------------------------------------------
# ring.tcl : substrate and n-well guard rings
# ----------------------------------------------------------------------------

# Closed tap ring around the inner box x1 y1 x2 y2. Type p is a substrate
# (p-tap) ring, type n an n-tap ring inside an n-well that also covers the
# inner box. Returns the outer box of everything drawn, implants included.
proc enamel::ring {type net x1 y1 x2 y2} {
    variable ring_width
    switch -- $type {
        p {set tap psd; set tapc psc}
        n {set tap nsd; set tapc nsc}
        default {error "ring: type must be n or p, got $type"}
    }
    set w $ring_width
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]

    # Four sides as one closed loop
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2  $ox2 $oy2] \
        [list $ox1 $oy1 $x1  $oy2] \
        [list $x2  $oy1 $ox2 $oy2]]
    foreach side $sides {
        lassign $side a b c d
        foreach layer [list $tap locali metal1] {
            enamel::rect $layer $a $b $c $d
        }
    }

    # Contacts kept clear of the corners, the long sides' runs stop short
    # of the short sides' runs so that cuts keep their spacing
    set inset 0.3
    set clear 0.6
    set half [expr {0.17 / 2}]
    set my1 [expr {($oy1 + $y1) / 2}]
    set my2 [expr {($y2 + $oy2) / 2}]
    set mx1 [expr {($ox1 + $x1) / 2}]
    set mx2 [expr {($x2 + $ox2) / 2}]
    set cuts [list \
        [list [expr {$ox1 + $clear}] [expr {$my1 - $half}] [expr {$ox2 - $clear}] [expr {$my1 + $half}]] \
        [list [expr {$ox1 + $clear}] [expr {$my2 - $half}] [expr {$ox2 - $clear}] [expr {$my2 + $half}]] \
        [list [expr {$mx1 - $half}] [expr {$oy1 + $inset}] [expr {$mx1 + $half}] [expr {$oy2 - $inset}]] \
        [list [expr {$mx2 - $half}] [expr {$oy1 + $inset}] [expr {$mx2 + $half}] [expr {$oy2 - $inset}]]]
    foreach cut $cuts {
        enamel::rect $tapc {*}$cut
        enamel::rect mcon {*}$cut
    }

    set margin [expr {[enamel::ring_margin $type] - $w}]
    set outer [list [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
                    [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
    if {$type eq "n"} {
        enamel::rect nwell {*}$outer
    }

    # Supply pin on the lower side
    set use [expr {$type eq "p" ? "ground" : "power"}]
    enamel::pin $net metal1 $x1 $oy1 $x2 $y1 $use
    return $outer
}

# Distance from the inner box to the outline. Magic writes the tap implant
# 0.125 um past the tap, and the n-well covers the n-tap by 0.18 um.
proc enamel::ring_margin {type} {
    variable ring_width
    variable well_overlap
    variable implant_overlap
    if {$type eq "n"} {
        return [expr {$ring_width + $well_overlap}]
    }
    return [expr {$ring_width + $implant_overlap}]
}

# Padding that makes the outline x1 y1 x2 y2 a whole number of grid steps,
# and the offset that puts its lower-left corner at the origin
proc enamel::fit_outline {x1 y1 x2 y2} {
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    return [list [expr {[enamel::grid_up $width] - $width}] \
                 [expr {[enamel::grid_up $height] - $height}] \
                 [expr {-$x1}] [expr {-$y1}]]
}
