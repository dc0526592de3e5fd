# ----------------------------------------------------------------------------
# mirror.tcl : wide-swing cascode current mirror generator
# ----------------------------------------------------------------------------

namespace eval mirror {

    # Gap between the cascode islands of neighbouring units
    variable island_gap 0.3
}

enamel::family mirror {type w l wc lc r f b} {
    {type enum   {n p}}
    {w    real   0.42}
    {l    real   0.35}
    {wc   real   0.42}
    {lc   real   0.35}
    {r    ratios 0.1}
    {f    even   2}
    {b    int    1}
}

# ============================================================================
# Branches and unit order
# ============================================================================

# Branch names and finger counts, reference first. An output whose ratio
# times f is not a whole number of two-finger units is refused.
proc mirror::branches {r f} {
    set branches [list R $f]
    set index 0
    foreach ratio $r {
        incr index
        set fingers [expr {$ratio * $f}]
        set whole [expr {round($fingers)}]
        if {abs($fingers - $whole) > 1e-6 || $whole % 2 != 0} {
            error "mirror: output $index at ratio [enamel::name_value $ratio] needs [format %.4g $fingers] fingers, not a whole number of two-finger units"
        }
        lappend branches OUT$index $whole
    }
    return $branches
}

# A 1:1 output is drawn as the image of the reference in two halves, the
# lower half being the upper one turned by 180 degrees with the two
# exchanged. Other ratios are drawn in one row.
proc mirror::halves {r} {
    foreach ratio $r {
        if {abs($ratio - 1.0) < 1e-9} {return 2}
    }
    return 1
}

proc mirror::partner {r} {
    set index 0
    foreach ratio $r {
        incr index
        if {abs($ratio - 1.0) < 1e-9} {return OUT$index}
    }
    return ""
}

# Units of one row from left to right. The row is a palindrome, so every
# branch has its centroid at the row centre; at most one branch can have an
# odd count and it takes the middle unit.
proc mirror::units {r f} {
    set halves [mirror::halves $r]
    set counts {}
    foreach {branch fingers} [mirror::branches $r $f] {
        set per_row [expr {$fingers / 2.0 / $halves}]
        if {$per_row != int($per_row)} {
            error "mirror: branch $branch has $fingers fingers, which two halves cannot share in two-finger units"
        }
        dict set counts $branch [expr {int($per_row)}]
    }
    set middle {}
    dict for {branch count} $counts {
        if {$count % 2} {lappend middle $branch}
    }
    if {[llength $middle] > 1} {
        error "mirror: branches [join $middle {, }] each have an odd number of units in a row, only one can sit in the middle"
    }

    # One side from the middle outwards, each branch spread evenly
    set keys {}
    set order 0
    dict for {branch count} $counts {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keys [list [expr {($k + 0.5) / $half}] $order $branch]
        }
        incr order
    }
    set side [lmap key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {lindex $key 2}]
    return [concat [lreverse $side] $middle $side]
}

proc mirror::check {params} {
    variable island_gap
    set params [enamel::check mirror $params]
    dict with params {}
    enamel::finger_width mirror w/f $w $f
    enamel::finger_width mirror wc/f $wc $f
    set shorter [expr {($island_gap + $enamel::region) / 2}]
    if {$l - $lc < $shorter - 1e-9} {
        error "mirror: lc = [enamel::name_value $lc] must be at least $shorter um shorter than l = [enamel::name_value $l], so that the cascode islands fit the mirror units"
    }
    mirror::units $r $f
    return $params
}

# ============================================================================
# Netlist
# ============================================================================

# Ports {name direction} in port order, then the devices. Each branch has a
# mirror device from the rail to its node X and a cascode from X to its
# output; the reference output is IN, which also drives every mirror gate.
# Each half has one bias stack of b cascode fingers in series, gate and top
# drain at BIAS.
proc mirror::netlist {name params} {
    dict with params {}
    lassign [enamel::sides $type] kind rail
    set finger  [expr {double($w) / $f}]
    set cfinger [expr {double($wc) / $f}]
    set ports {{IN inout} {BIAS inout}}
    set devices {}
    foreach {branch fingers} [mirror::branches $r $f] {
        set out [expr {$branch eq "R" ? "IN" : $branch}]
        if {$branch ne "R"} {lappend ports [list $branch out]}
        set node X$branch
        lappend devices \
            [enamel::device $name M$branch $kind $node IN   $rail $rail [expr {$finger * $fingers}]  $l  $fingers] \
            [enamel::device $name C$branch $kind $out  BIAS $node $rail [expr {$cfinger * $fingers}] $lc $fingers]
    }
    lappend ports [list $rail inout]

    for {set half 1} {$half <= [mirror::halves $r]} {incr half} {
        set top BIAS
        for {set i 1} {$i <= $b} {incr i} {
            set bottom [expr {$i == $b ? $rail : "S${half}_$i"}]
            lappend devices [enamel::device $name B${half}_$i $kind $top BIAS $bottom $rail $cfinger $lc 1]
            set top $bottom
        }
        foreach end {L R} {
            lappend devices \
                [enamel::device $name DM$half$end $kind $rail $rail $rail $rail $finger  $l  1] \
                [enamel::device $name DC$half$end $kind $rail $rail $rail $rail $cfinger $lc 1]
        }
    }
    return [list $ports $devices]
}

# ============================================================================
# Layout
# ============================================================================

# Each half holds, from the centre outwards: the rail bus, the mirror row
# (units of two fingers sharing the drain X, gates at IN), the X buses, the
# cascode row (one island X-G-O-G-X over each unit, gates at BIAS), the
# output buses, then the ring. Joins between buses and the two halves run on
# metal1 columns outside the rows. A one-row cell is the upper half alone,
# its mirror sources tied straight down to the ring.
proc mirror::draw {name params} {
    variable island_gap
    set params [mirror::check $params]
    dict with params {}
    set halves  [mirror::halves $r]
    set partner [mirror::partner $r]
    set units   [mirror::units $r $f]
    set wf  [expr {double($w) / $f}]
    set wcf [expr {double($wc) / $f}]
    lassign [enamel::sides $type] -> rail ring
    set branches {}
    foreach {branch fingers} [mirror::branches $r $f] {lappend branches $branch}
    set outputs [lrange $branches 1 end]
    set region $enamel::region
    set half_r [expr {$region / 2}]
    set half_c [expr {$enamel::contact / 2}]
    set pc_gap [dict get $enamel::pc_gap $type]
    set pitch  [expr {$enamel::bus_pitch}]
    set space  0.3

    # Mirror row: a dummy at each end, then the units
    set gates [list [list $rail bottom]]
    set regions [list $rail $rail]
    foreach unit $units {
        lappend gates {IN top} {IN top}
        lappend regions X$unit $rail
    }
    lappend gates [list $rail bottom]
    lappend regions $rail
    set mpitch [expr {$l + $region}]
    set mlength [expr {[llength $gates] * $mpitch + $region}]

    # Cascode islands centred on the unit drains, a dummy island at each
    # end, and the bias stack beyond the right one
    set island [expr {2 * $lc + 3 * $region}]
    set centres {}
    set k 0
    foreach unit $units {
        lappend centres [expr {-$mlength / 2 + (2 + 2 * $k) * $mpitch + $half_r}]
        incr k
    }
    set first_left [expr {[lindex $centres 0] - $island / 2}]
    set last_right [expr {[lindex $centres end] + $island / 2}]
    set dummy_left [expr {$first_left - $island_gap - ($lc + 2 * $region)}]
    set stack_left [expr {$last_right + $island_gap}]
    set stack_length [expr {($b + 1) * ($lc + $region) + $region}]
    set right_reach [expr {max($mlength / 2, $stack_left + $stack_length)}]
    set left_reach  [expr {max($mlength / 2, -$dummy_left)}]
    if {$halves == 2} {
        set left_reach [expr {max($left_reach, $right_reach)}]
        set right_reach $left_reach
    }

    # Levels above the centre line
    # In one row the dummy gate contacts sit just above the ring. The p
    # implant of a substrate ring reaches further in than the n implant of
    # a well ring, so licon.9 needs 0.1 um more below an n row.
    set y_mrow 0.8
    if {$halves == 1} {
        set y_mrow [expr {$pc_gap + $enamel::contact + ($type eq "n" ? 0.3 : 0.2)}]
    }
    set y_vg [expr {$y_mrow + $wf + $pc_gap + $half_c}]
    set y_x {}
    set y [expr {$y_vg + $half_c + 0.5}]
    foreach branch $branches {
        dict set y_x $branch $y
        set y [expr {$y + $pitch}]
    }
    set y_vc [expr {$y - $pitch + 0.15 + 0.35 + $half_c}]
    set y_crow [expr {$y_vc + $half_c + $pc_gap}]
    set y_o {}
    set y [expr {$y_crow + $wcf + 0.8}]
    foreach branch $branches {
        dict set y_o $branch $y
        set y [expr {$y + $pitch}]
    }
    set y_top [expr {$y - $pitch + 0.15 + $space}]

    # Columns outside the rows on the left, turned to the right in two halves
    set columns {VG VC}
    if {$halves == 2} {lappend columns JX JO}
    set x_col {}
    set x [expr {-$left_reach - 0.5}]
    foreach column $columns {
        dict set x_col $column $x
        set x [expr {$x - $pitch}]
    }
    set x_out [expr {$x + $pitch - 0.13 - $space}]
    set margin [enamel::ring_margin $ring]
    set x_right [expr {$halves == 2 ? -$x_out : $right_reach + $space}]
    set width [enamel::grid_up [expr {$x_right - $x_out + 2 * $margin}]]
    if {$halves == 2} {
        set height [enamel::grid_up [expr {2 * ($y_top + $margin)}]]
        set cy [expr {$height / 2}]
    } else {
        set height [enamel::grid_up [expr {$y_top + 2 * $margin}]]
        set cy $margin
    }
    set cx [expr {$halves == 2 ? $width / 2 : $margin - $x_out}]
    set ix1 $margin
    set iy1 $margin
    set ix2 [expr {$width - $margin}]
    set iy2 [expr {$height - $margin}]

    cellname create $name
    load $name

    set body {
        set row [enamel::row $type [expr {$cx - $mlength / 2}] [expr {$cy + $y_mrow}] \
            $wf $l $gates $regions]
        set region_x [dict get $row region_x]
        set gate_x [dict get $row gate_x]

        # Mirror drains up to their X bus, sources down to the rail
        set j 0
        foreach net $regions {
            set rx [lindex $region_x $j]
            if {$net eq $rail} {
                if {$halves == 2} {
                    enamel::strip_to_bus $row $j $cy
                } else {
                    set mx [expr {$rx + ($region - $enamel::m1_strip) / 2}]
                    enamel::rect metal1 $mx $iy1 [expr {$mx + $enamel::m1_strip}] [expr {$cy + $y_mrow}]
                }
            } else {
                enamel::strip_to_bus $row $j [expr {$cy + [dict get $y_x [string range $net 1 end]]}]
            }
            incr j
        }

        # Gate strap of the units, dummies to the ring
        set over [expr {$half_c + $enamel::li_overhang}]
        set vg_left [expr {$cx + [dict get $x_col VG]}]
        set vg_right [expr {$halves == 2 ? 2 * $cx - $vg_left : [lindex $gate_x end-1] + $l / 2 + $over}]
        enamel::gate_strap $row [expr {$cy + $y_vg}] $vg_left $vg_right
        enamel::li_to_m1 $vg_left [expr {$cy + $y_vg}]
        if {$halves == 2} {enamel::li_to_m1 $vg_right [expr {$cy + $y_vg}]}
        set y_dummy [dict get $row gate_bottom]
        enamel::gate_strap $row $y_dummy [expr {$ix1 - 0.1}] \
            [expr {[lindex $gate_x 0] + $l / 2 + $over}]
        enamel::gate_strap $row $y_dummy \
            [expr {[lindex $gate_x end] + $l / 2 - $over}] [expr {$ix2 + 0.1}]

        # Cascode islands and their strips
        set crow_y [expr {$cy + $y_crow}]
        set k 0
        foreach unit $units {
            set x0 [expr {$cx + [lindex $centres $k] - $island / 2}]
            set island_row [enamel::row $type $x0 $crow_y $wcf $lc \
                {{BIAS bottom} {BIAS bottom}} [list X$unit OUT$unit X$unit]]
            foreach j {0 2} {
                enamel::strip_to_bus $island_row $j [expr {$cy + [dict get $y_x $unit]}]
            }
            enamel::strip_to_bus $island_row 1 [expr {$cy + [dict get $y_o $unit]}]
            incr k
        }

        # Dummy islands and the bias stack, tied up to the ring
        set x0 [expr {$cx + $dummy_left}]
        set dummy_row [enamel::row $type $x0 $crow_y $wcf $lc \
            [list [list $rail top]] [list $rail $rail]]
        set stack_gates [list [list $rail top]]
        set stack_regions [list $rail $rail]
        for {set i 0} {$i < $b} {incr i} {
            lappend stack_gates {BIAS bottom}
            lappend stack_regions S$i
        }
        set stack_regions [lreplace $stack_regions end end BIAS]
        set stack_row [enamel::row $type [expr {$cx + $stack_left}] $crow_y $wcf $lc \
            $stack_gates $stack_regions]
        set ring_y [expr {$halves == 2 ? $iy2 : $iy2}]
        foreach island_row [list $dummy_row $stack_row] {
            set rx [dict get $island_row region_x]
            set gx [lindex [dict get $island_row gate_x] 0]
            foreach j {0 1} {
                set mx [expr {[lindex $rx $j] + ($region - $enamel::m1_strip) / 2}]
                enamel::rect metal1 $mx $crow_y [expr {$mx + $enamel::m1_strip}] $ring_y
            }
            set top [dict get $island_row gate_top]
            enamel::rect locali [lindex $rx 0] [expr {$crow_y + $wcf}] \
                [expr {[lindex $rx 1] + $region}] [expr {$top + $half_c + $enamel::li_overhang}]
        }
        set rx [dict get $stack_row region_x]
        set bias_x [lindex $rx end]
        set y_strap [expr {$cy + $y_vc}]
        enamel::rect locali $bias_x [expr {$y_strap - $half_c}] \
            [expr {$bias_x + $region}] [expr {$crow_y + 0.1}]

        # Bias strap under the cascodes and the stack
        set vc_left [expr {$cx + [dict get $x_col VC]}]
        set vc_right [expr {$halves == 2 ? 2 * $cx - $vc_left : $bias_x + $region}]
        enamel::gate_strap $row $y_strap $vc_left $vc_right
        enamel::li_to_m1 $vc_left $y_strap
        if {$halves == 2} {enamel::li_to_m1 $vc_right $y_strap}

        # Buses: each runs from its first to its last strip, and on towards
        # its pin or join column
        foreach branch $branches {
            foreach kind {x o} {
                set y [expr {$cy + [dict get [set y_$kind] $branch]}]
                set xs {}
                set k 0
                foreach unit $units {
                    if {$unit eq $branch} {lappend xs [expr {$cx + [lindex $centres $k]}]}
                    incr k
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - $island / 2 - 0.2}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + $island / 2 + 0.2}]
                if {$branch eq "R"} {
                    set x1 [expr {$kind eq "o" ? 0 : $cx + [dict get $x_col VG]}]
                    if {$halves == 2} {
                        set x1 [expr {$kind eq "o" ? 0 : $cx + [dict get $x_col JX] - 0.16}]
                    }
                } elseif {$halves == 2 && $branch eq $partner} {
                    set column [expr {$kind eq "o" ? "JO" : "JX"}]
                    set x2 [expr {$cx - [dict get $x_col $column] + 0.16}]
                } elseif {$kind eq "o"} {
                    set x2 $width
                }
                enamel::bus $y $x1 $x2
            }
        }
    }

    if {$halves == 2} {
        enamel::turned $cx $cy $body

        # Columns of the upper half, the turn gives those on the right
        enamel::turned $cx $cy {
            foreach {column low high} [list \
                VG [expr {-$y_vg}] [dict get $y_o R] \
                VC [expr {-$y_vc}] $y_vc \
                JX [expr {-[dict get $y_x $partner]}] [dict get $y_x R] \
                JO [expr {-[dict get $y_o $partner]}] [dict get $y_o R]] {
                set x [expr {$cx + [dict get $x_col $column]}]
                enamel::rect metal1 [expr {$x - 0.13}] [expr {$cy + $low - 0.16}] \
                    [expr {$x + 0.13}] [expr {$cy + $high + 0.16}]
            }
            foreach {column y} [list \
                JX [dict get $y_x R] JX [expr {-[dict get $y_x $partner]}] \
                JO [dict get $y_o R] JO [expr {-[dict get $y_o $partner]}]] {
                enamel::via1 [expr {$cx + [dict get $x_col $column]}] [expr {$cy + $y}]
            }
            enamel::bus $cy 0 $width
        }
        foreach x [list [expr {$ix1 - 0.17}] [expr {$ix2 + 0.17}]] {
            enamel::via1 $x $cy
        }
    } else {
        eval $body
        set x [expr {$cx + [dict get $x_col VG]}]
        enamel::rect metal1 [expr {$x - 0.13}] [expr {$cy + $y_vg - 0.16}] \
            [expr {$x + 0.13}] [expr {$cy + [dict get $y_o R] + 0.16}]
        set x [expr {$cx + [dict get $x_col VC]}]
        enamel::rect metal1 [expr {$x - 0.13}] [expr {$cy + $y_vc - 0.16}] \
            [expr {$x + 0.13}] [expr {$cy + $y_vc + 0.16}]
    }

    # The reference diode, IN to every mirror gate, on the left only
    enamel::via1 [expr {$cx + [dict get $x_col VG]}] [expr {$cy + [dict get $y_o R]}]

    # Ring, outline, pins and the names of the branch nodes
    enamel::ring $ring $rail $ix1 $iy1 $ix2 $iy2
    enamel::outline $width $height
    set grid $enamel::pin_width
    set y [expr {$cy + [dict get $y_o R]}]
    enamel::pin IN metal2 0 [expr {$y - 0.15}] $grid [expr {$y + 0.15}]
    set x [expr {$cx + [dict get $x_col VC]}]
    set y [expr {$cy + $y_vc}]
    enamel::via1 $x $y
    enamel::rect metal2 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    enamel::pin BIAS metal2 0 [expr {$y - 0.15}] $grid [expr {$y + 0.15}]
    foreach output $outputs {
        if {$halves == 2 && $output eq $partner} {
            set y [expr {$cy - [dict get $y_o R]}]
        } else {
            set y [expr {$cy + [dict get $y_o $output]}]
        }
        enamel::pin $output metal2 [expr {$width - $grid}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach branch $branches {
        set y [expr {$cy + [dict get $y_x $branch]}]
        set xs {}
        set k 0
        foreach unit $units {
            if {$unit eq $branch} {lappend xs [expr {$cx + [lindex $centres $k]}]}
            incr k
        }
        set x [lindex $xs 0]
        box values [enamel::snap [expr {$x - 0.1}]]um [enamel::snap [expr {$y - 0.1}]]um \
            [enamel::snap [expr {$x + 0.1}]]um [enamel::snap [expr {$y + 0.1}]]um
        label X$branch c metal2
    }
    return $name
}
