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

# ============================================================================
# Finger order
# ============================================================================

# Units of two fingers share a drain, so each unit's two currents run in
# opposite directions. Returns the unit letters from left to right.
proc ccpair::units {f pattern} {
    set per_device [expr {$f / 2}]
    switch -- $pattern {
        abba {
            if {$per_device % 2 != 0} {
                error "ccpair: pattern abba needs f to be a multiple of 4, got $f"
            }
            return [lrepeat [expr {$per_device / 2}] A B B A]
        }
        abab {
            return [lrepeat $per_device A B]
        }
    }
}

proc ccpair::check {params} {
    set params [enamel::check ccpair $params]
    dict with params {}
    ccpair::units $f $pattern
    set wf [expr {double($w) / $f}]
    if {$wf < $enamel::min_w_finger - 1e-9} {
        error "ccpair: finger width w/f = [format %.3f $wf] is below the kit minimum $enamel::min_w_finger um"
    }
    if {abs([enamel::snap $wf] - $wf) > 1e-9} {
        error "ccpair: finger width w/f = $wf is off the [set enamel::mfg_grid] um grid"
    }
    return $params
}

# ============================================================================
# Layout
# ============================================================================

proc ccpair::draw {name params} {
    set params [ccpair::check $params]
    dict with params {}
    set wf [expr {double($w) / $f}]
    set units [concat {*}[ccpair::units $f $pattern]]
    if {$type eq "p"} {set rail VDD; set ring n} else {set rail VSS; set ring p}

    # Fingers and strips, dummies at both ends
    set gates [list [list $rail bottom]]
    set regions [list {S bottom} {S bottom}]
    foreach unit $units {
        set side [expr {$unit eq "A" ? "top" : "bottom"}]
        lappend gates [list G$unit $side] [list G$unit $side]
        lappend regions [list D$unit top] {S bottom}
    }
    lappend gates [list $rail top]
    lappend regions {S bottom}
    set fingers [llength $gates]
    set pitch [expr {$l + $enamel::region}]
    set length [expr {$fingers * $pitch + $enamel::region}]

    # Levels relative to the row
    set exit_left  -0.5
    set exit_right [expr {$length + 0.5}]
    set y_da [expr {$wf + 0.8}]
    set y_db [expr {$y_da + $enamel::bus_pitch}]
    set y_s  -0.8
    set space 0.3
    set margin [enamel::ring_margin $ring]
    set ix1 [expr {$exit_left - 0.16 - $space}]
    set iy1 [expr {$y_s - 0.16 - $space}]
    set ix2 [expr {$exit_right + 0.16 + $space}]
    set iy2 [expr {$y_db + 0.16 + $space}]
    lassign [enamel::fit_outline [expr {$ix1 - $margin}] [expr {$iy1 - $margin}] \
        [expr {$ix2 + $margin}] [expr {$iy2 + $margin}]] pad_x pad_y dx dy
    set ix1 [expr {$ix1 + $dx}]
    set iy1 [expr {$iy1 + $dy}]
    set ix2 [expr {$ix2 + $dx + $pad_x}]
    set iy2 [expr {$iy2 + $dy + $pad_y}]

    cellname create $name
    load $name

    set row [enamel::row $type $dx $dy $wf $l $gates $regions]
    set ox1 [expr {$ix1 - $margin}]
    set ox2 [expr {$ix2 + $margin}]

    # Drain and source buses
    enamel::bus [expr {$dy + $y_da}] $ox1 $ox2
    enamel::bus [expr {$dy + $y_db}] $ox1 $ox2
    enamel::bus [expr {$dy + $y_s}]  $ox1 $ox2
    set j 0
    foreach item $regions {
        set net [lindex $item 0]
        switch -- $net {
            DA {set y $y_da}
            DB {set y $y_db}
            S  {set y $y_s}
        }
        enamel::strip_to_bus $row $j [expr {$dy + $y}]
        incr j
    }

    # Gate straps, exits and dummy ties
    set gate_x [dict get $row gate_x]
    set half_c [expr {$enamel::contact / 2}]
    set half_l [expr {$l / 2}]
    set a_last 0
    set b_first $fingers
    for {set i 0} {$i < $fingers} {incr i} {
        set net [lindex $gates $i 0]
        if {$net eq "GA"} {set a_last $i}
        if {$net eq "GB" && $i < $b_first} {set b_first $i}
    }
    set y_top [dict get $row gate_top]
    set y_bot [dict get $row gate_bottom]
    set x_left  [expr {$dx + $exit_left}]
    set x_right [expr {$dx + $exit_right}]
    set over [expr {$half_c + $enamel::li_overhang}]
    enamel::gate_strap $row $y_top $x_left \
        [expr {[lindex $gate_x $a_last] + $half_l + $over}]
    enamel::gate_strap $row $y_bot \
        [expr {[lindex $gate_x $b_first] + $half_l - $over}] $x_right
    enamel::li_to_m2 $x_left $y_top
    enamel::li_to_m2 $x_right $y_bot
    enamel::rect metal2 $ox1 [expr {$y_top - 0.15}] $x_left [expr {$y_top + 0.15}]
    enamel::rect metal2 $x_right [expr {$y_bot - 0.15}] $ox2 [expr {$y_bot + 0.15}]
    enamel::gate_strap $row $y_bot [expr {$ix1 - 0.1}] \
        [expr {[lindex $gate_x 0] + $half_l + $over}]
    enamel::gate_strap $row $y_top \
        [expr {[lindex $gate_x end] + $half_l - $over}] [expr {$ix2 + 0.1}]

    # Ring and pins
    enamel::ring $ring $rail $ix1 $iy1 $ix2 $iy2
    set grid $enamel::pin_width
    set pin_y [dict create DA $y_da DB $y_db S $y_s]
    foreach net {DA S} {
        set y [expr {$dy + [dict get $pin_y $net]}]
        enamel::pin $net metal2 $ox1 [expr {$y - 0.15}] [expr {$ox1 + $grid}] [expr {$y + 0.15}]
    }
    set y [expr {$dy + $y_db}]
    enamel::pin DB metal2 [expr {$ox2 - $grid}] [expr {$y - 0.15}] $ox2 [expr {$y + 0.15}]
    enamel::pin GA metal2 $ox1 [expr {$y_top - 0.15}] [expr {$ox1 + $grid}] [expr {$y_top + 0.15}]
    enamel::pin GB metal2 [expr {$ox2 - $grid}] [expr {$y_bot - 0.15}] $ox2 [expr {$y_bot + 0.15}]
    return $name
}
