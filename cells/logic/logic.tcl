# ----------------------------------------------------------------------------
# logic.tcl : inverter, NAND2 and NOR2 generator
# ----------------------------------------------------------------------------

namespace eval logic {

    # Widest finger of each row, which fixes the cell height
    variable max_finger {n 2.0 p 4.0}
}

enamel::family logic {gate wn wp l f} {
    {gate enum {inv nand2 nor2}}
    {wn   real 0.42}
    {wp   real 0.42}
    {l    real 0.35}
    {f    int  1}
}

proc logic::check {params} {
    variable max_finger
    set params [enamel::check logic $params]
    dict with params {}
    foreach side {wn wp} type {n p} {
        set finger [enamel::finger_width logic $side/f [set $side] $f]
        set most [dict get $max_finger $type]
        if {$finger > $most + 1e-9} {
            error "logic: finger width $side/f = [format %.3f $finger] is above the [format %.1f $most] um that the cell height holds"
        }
    }
    return $params
}

# ============================================================================
# Layout
# ============================================================================

# The nfet row sits in a substrate ring in the lower part of the cell and
# the pfet row in an n-well ring above it. Rings and rows stand at the same
# heights in every variant, set by the widest fingers that the check allows,
# so only the width changes. Inputs enter at the bottom edge and Y leaves at
# the top, each on a metal2 column beside the rows, because the sides are
# where gates abut.

# Lower and upper edge of the ring box around the nfet row (box_n) and
# the pfet row (box_p), the row bottoms and the cell height
proc logic::levels {} {
    variable max_finger
    set margin  [enamel::ring_margin n]
    set pmargin [enamel::ring_margin p]
    set gap 0.6

    # Ring box to row, room for a gate contact, half its landing and li space
    foreach type {n p} {
        set edge($type) [expr {[dict get $enamel::pc_gap $type] + $enamel::contact / 2 + 0.165 + 0.17}]
    }

    set low_n  $margin
    set row_n  [expr {$low_n + $edge(n)}]
    set high_n [expr {$row_n + [dict get $max_finger n] + $edge(n)}]
    set low_p  [expr {$high_n + $pmargin + $gap + $margin}]
    set row_p  [expr {$low_p + $edge(p)}]
    set high_p [expr {$row_p + [dict get $max_finger p] + $edge(p)}]
    set height [enamel::grid_up [expr {$high_p + $margin}]]
    set high_p [expr {$height - $margin}]
    return [dict create box_n [list $low_n $high_n] box_p [list $low_p $high_p] \
        row_n $row_n row_p $row_p height $height margin $margin]
}

# Gates {net side} and source and drain nets of one row. Stacks run
# supply, X, Y, X, supply so that neighbouring fingers share a strip. Gate
# A has its contacts on the side towards the middle of the cell, B outside.
proc logic::fingers {gate type f} {
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set inner  [expr {$type eq "n" ? "top" : "bottom"}]
    set outer  [expr {$type eq "n" ? "bottom" : "top"}]
    set side   [dict create A $inner B $outer]
    set series [expr {($gate eq "nand2" && $type eq "n") || ($gate eq "nor2" && $type eq "p")}]

    if {$gate eq "inv"} {
        set order A
        set nets [list $supply Y]
    } elseif {$series} {
        set near [expr {$gate eq "nand2" ? "B" : "A"}]
        set far  [expr {$near eq "A" ? "B" : "A"}]
        set order [list $near $far $far $near]
        set nets [list $supply X Y X]
    } else {
        set order {A B}
        set nets [list $supply Y]
    }
    set count [expr {$gate eq "inv" ? $f : 2 * $f}]

    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $order [expr {$i % [llength $order]}]]
        lappend gates [list $net [dict get $side $net]]
    }
    set regions {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend regions [lindex $nets [expr {$j % [llength $nets]}]]
    }
    return [list $gates $regions]
}

# Draws one gate between the ring boxes from x0 on, into the loaded cell,
# with its pin names ending in suffix. Returns the width it takes.
proc logic::body {gate params x0 {suffix ""}} {
    set params [logic::check [dict merge $params [list gate $gate]]]
    dict with params {}
    set levels [logic::levels]
    set height [dict get $levels height]
    set half_c [expr {$enamel::contact / 2}]
    set half_s [expr {$enamel::m1_strip / 2}]
    set over   [expr {$half_c + $enamel::li_overhang}]
    set half_r [expr {$enamel::region / 2}]
    set half_b [expr {$enamel::bus_width / 2}]
    set pad   0.16
    set space 0.3
    set drop  0.3

    # Columns and row across the width
    set inputs [expr {$gate eq "inv" ? {A} : {A B}}]
    set column {}
    set x [expr {$x0 + $space + $pad}]
    foreach net $inputs {
        dict set column $net $x
        set x [expr {$x + $enamel::bus_pitch}]
    }
    set row_x [expr {$x - $enamel::bus_pitch + $space}]
    lassign [logic::fingers $gate n $f] gates
    set length [expr {[llength $gates] * ($l + $enamel::region) + $enamel::region}]
    dict set column Y [expr {$row_x + $length + $space}]
    set width [expr {[dict get $column Y] + $pad + $space - $x0}]

    # Rows, strips and straps
    set ends {}
    foreach type {n p} w [list $wn $wp] {
        set wf [expr {$w / $f}]
        lassign [logic::fingers $gate $type $f] gates regions
        set nets {}
        foreach net $regions {
            lappend nets [list $net none]
        }
        set row [enamel::row $type $row_x [dict get $levels row_$type] $wf $l $gates $nets]
        set y0 [dict get $row y0]
        set y1 [dict get $row y1]
        lassign [dict get $levels box_$type] low high

        # Sources to the ring, drains to the Y bus, internal strips joined
        if {$type eq "n"} {
            set bus_y [expr {$y1 + $drop}]
        } else {
            set bus_y [expr {$y0 - $drop}]
        }
        set strips {}
        foreach net $regions rx [dict get $row region_x] {
            set mx [expr {$rx + $half_r - $half_s}]
            set cx [expr {$rx + $half_r}]
            dict lappend strips $net $cx
            switch -- $net {
                VSS {enamel::rect metal1 $mx $low [expr {$mx + $enamel::m1_strip}] $y0}
                VDD {enamel::rect metal1 $mx $y1 [expr {$mx + $enamel::m1_strip}] $high}
                Y {
                    if {$type eq "n"} {
                        enamel::rect metal1 $mx $y1 [expr {$mx + $enamel::m1_strip}] [expr {$bus_y + $half_s}]
                    } else {
                        enamel::rect metal1 $mx [expr {$bus_y - $half_s}] [expr {$mx + $enamel::m1_strip}] $y0
                    }
                }
            }
        }
        set y_x [dict get $column Y]
        enamel::rect metal1 [expr {[lindex [dict get $strips Y] 0] - $half_s}] [expr {$bus_y - $half_s}] \
            [expr {$y_x + 0.13}] [expr {$bus_y + $half_s}]
        enamel::via1 $y_x $bus_y
        dict set ends Y$type $bus_y

        # A stack has one X node, so every X strip of a row is tied on metal2
        if {[dict exists $strips X] && [llength [dict get $strips X]] > 1} {
            set mid [expr {($y0 + $y1) / 2}]
            foreach cx [dict get $strips X] {
                enamel::via1 $cx $mid
            }
            enamel::bus $mid [expr {[lindex [dict get $strips X] 0] - $pad}] \
                [expr {[lindex [dict get $strips X] end] + $pad}]
        }

        # Gate straps to the input columns
        set gate_x [dict get $row gate_x]
        foreach net $inputs {
            set fingers [lsearch -all -index 0 $gates $net]
            set side [lindex $gates [lindex $fingers 0] 1]
            set y [dict get $row gate_$side]
            set last [lindex $gate_x [lindex $fingers end]]
            set cx [dict get $column $net]
            enamel::gate_strap $row $y $cx [expr {$last + $l / 2 + $over}]
            enamel::li_to_m2 $cx $y
            dict set ends $net$type $y
        }
    }

    # Columns across both rings, inputs from the bottom edge, Y to the top
    foreach net $inputs {
        set cx [dict get $column $net]
        set x1 [expr {$cx - $half_b}]
        set x2 [expr {$cx + $half_b}]
        enamel::rect metal2 $x1 0 $x2 [expr {[dict get $ends ${net}p] + $half_b}]
        enamel::pin $net$suffix metal2 $x1 0 $x2 $enamel::pin_width
    }
    set x1 [expr {[dict get $column Y] - $half_b}]
    set x2 [expr {[dict get $column Y] + $half_b}]
    enamel::rect metal2 $x1 [expr {[dict get $ends Yn] - $half_b}] $x2 $height
    enamel::pin Y$suffix metal2 $x1 [expr {$height - $enamel::pin_width}] $x2 $height
    return $width
}

# Both rings around bodies of the given total width from the left ring box
# edge, and the outline
proc logic::frame {width} {
    set levels [logic::levels]
    set margin [dict get $levels margin]
    set outer [enamel::grid_up [expr {$width + 2 * $margin}]]
    set x2 [expr {$outer - $margin}]
    lassign [dict get $levels box_n] y1 y2
    enamel::ring p VSS $margin $y1 $x2 $y2
    lassign [dict get $levels box_p] y1 y2
    enamel::ring n VDD $margin $y1 $x2 $y2
    enamel::outline $outer [dict get $levels height]
}

proc logic::draw {name params} {
    set params [logic::check $params]
    set margin [enamel::ring_margin n]
    cellname create $name
    load $name
    logic::frame [logic::body [dict get $params gate] $params $margin]
    return $name
}

# Several gates, each a {gate wn wp l f} dict, side by side in one ring
# pair. Pin names carry the place of the gate from 1 (A1, Y1, A2 ...).
proc logic::row {name gates} {
    if {![llength $gates]} {
        error "logic: row $name holds no gates"
    }
    foreach params $gates {
        logic::check $params
    }
    cellname create $name
    load $name
    set x [enamel::ring_margin n]
    set start $x
    set index 1
    foreach params $gates {
        set x [expr {$x + [logic::body [dict get $params gate] $params $x $index]}]
        incr index
    }
    logic::frame [expr {$x - $start}]
    return $name
}

# ============================================================================
# Netlist
# ============================================================================

# Ports {name direction} in port order, then the devices. A stack has one
# internal node X, which the layout joins across all fingers.
proc logic::netlist {name params} {
    dict with params {}
    switch -- $gate {
        inv {
            set ports {{A in} {Y out} {VDD inout} {VSS inout}}
            set devices [list \
                [enamel::device $name N nfet Y A VSS VSS $wn $l $f] \
                [enamel::device $name P pfet Y A VDD VDD $wp $l $f]]
        }
        nand2 {
            set ports {{A in} {B in} {Y out} {VDD inout} {VSS inout}}
            set devices [list \
                [enamel::device $name NA nfet Y A X   VSS $wn $l $f] \
                [enamel::device $name NB nfet X B VSS VSS $wn $l $f] \
                [enamel::device $name PA pfet Y A VDD VDD $wp $l $f] \
                [enamel::device $name PB pfet Y B VDD VDD $wp $l $f]]
        }
        nor2 {
            set ports {{A in} {B in} {Y out} {VDD inout} {VSS inout}}
            set devices [list \
                [enamel::device $name NA nfet Y A VSS VSS $wn $l $f] \
                [enamel::device $name NB nfet Y B VSS VSS $wn $l $f] \
                [enamel::device $name PA pfet X A VDD VDD $wp $l $f] \
                [enamel::device $name PB pfet Y B X   VDD $wp $l $f]]
        }
    }
    return [list $ports $devices]
}
