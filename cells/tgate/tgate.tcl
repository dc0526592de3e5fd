# ----------------------------------------------------------------------------
# tgate.tcl : transmission-gate switch generator
# ----------------------------------------------------------------------------

namespace eval tgate {}

enamel::family tgate {wn wp l f} {
    {wn real 0.42}
    {wp real 0.42}
    {l  real 0.35}
    {f  int  1}
}

proc tgate::check {params} {
    set params [enamel::check tgate $params]
    dict with params {}
    foreach side {wn wp} {
        enamel::finger_width tgate $side/f [set $side] $f
    }
    return $params
}

# ============================================================================
# Layout
# ============================================================================

# The nfet row sits in a substrate ring on the left and the pfet row in an
# n-well ring on the right. Strips alternate A and B, A leaves downwards to
# the A bus and B upwards to the B bus, and both buses cross both rings.
proc tgate::draw {name params} {
    set params [tgate::check $params]
    dict with params {}
    set wfn [expr {$wn / $f}]
    set wfp [expr {$wp / $f}]
    set pitch  [expr {$l + $enamel::region}]
    set length [expr {$f * $pitch + $enamel::region}]
    set space 0.3
    set gap 0.6
    set pmargin [enamel::ring_margin p]
    set nmargin [enamel::ring_margin n]
    set ymargin [expr {max($pmargin, $nmargin)}]

    set regions {}
    for {set j 0} {$j <= $f} {incr j} {
        lappend regions [expr {$j % 2 ? {B top} : {A bottom}}]
    }

    # Levels and boxes relative to the nfet row
    set y_a -0.8
    set y_b [expr {max($wfn, $wfp) + 0.8}]
    set iy1 [expr {$y_a - 0.16 - $space}]
    set iy2 [expr {$y_b + 0.16 + $space}]
    set n_exit -0.5
    set n_ix1 [expr {$n_exit - 0.16 - $space}]
    set n_ix2 [expr {$length + $space}]
    set p_ix1 [expr {$n_ix2 + $pmargin + $gap + $nmargin}]
    set p_x0  [expr {$p_ix1 + $space}]
    set p_exit [expr {$p_x0 + $length + 0.5}]
    set p_ix2 [expr {$p_exit + 0.16 + $space}]
    lassign [enamel::fit_outline [expr {$n_ix1 - $pmargin}] [expr {$iy1 - $ymargin}] \
        [expr {$p_ix2 + $nmargin}] [expr {$iy2 + $ymargin}]] pad_x pad_y dx dy
    foreach var {n_ix1 n_ix2 p_ix1 p_ix2 p_x0 n_exit p_exit} {
        set $var [expr {[set $var] + $dx}]
    }
    set p_ix2 [expr {$p_ix2 + $pad_x}]
    foreach var {iy1 iy2 y_a y_b} {
        set $var [expr {[set $var] + $dy}]
    }
    set iy2 [expr {$iy2 + $pad_y}]
    set ox1 [expr {$n_ix1 - $pmargin}]
    set ox2 [expr {$p_ix2 + $nmargin}]

    cellname create $name
    load $name

    # Rows
    set rows {}
    foreach type {n p} x0 [list $dx $p_x0] wf [list $wfn $wfp] net {EN ENB} {
        set gates [lrepeat $f [list $net top]]
        set row [enamel::row $type $x0 $dy $wf $l $gates $regions]
        for {set j 0} {$j <= $f} {incr j} {
            enamel::strip_to_bus $row $j [expr {$j % 2 ? $y_b : $y_a}]
        }
        dict set rows $type $row
    }

    # Gate straps and exits
    set half [expr {$enamel::contact / 2 + $enamel::li_overhang}]
    set row [dict get $rows n]
    set y_top [dict get $row gate_top]
    enamel::gate_strap $row $y_top $n_exit \
        [expr {[lindex [dict get $row gate_x] end] + $l / 2 + $half}]
    enamel::li_to_m2 $n_exit $y_top
    enamel::rect metal2 $ox1 [expr {$y_top - 0.15}] $n_exit [expr {$y_top + 0.15}]
    enamel::pin EN metal2 $ox1 [expr {$y_top - 0.15}] \
        [expr {$ox1 + $enamel::pin_width}] [expr {$y_top + 0.15}]

    set row [dict get $rows p]
    set y_top [dict get $row gate_top]
    enamel::gate_strap $row $y_top \
        [expr {[lindex [dict get $row gate_x] 0] + $l / 2 - $half}] $p_exit
    enamel::li_to_m2 $p_exit $y_top
    enamel::rect metal2 $p_exit [expr {$y_top - 0.15}] $ox2 [expr {$y_top + 0.15}]
    enamel::pin ENB metal2 [expr {$ox2 - $enamel::pin_width}] [expr {$y_top - 0.15}] \
        $ox2 [expr {$y_top + 0.15}]

    # Buses across both rings
    enamel::bus $y_a $ox1 $ox2
    enamel::bus $y_b $ox1 $ox2
    enamel::pin A metal2 $ox1 [expr {$y_a - 0.15}] \
        [expr {$ox1 + $enamel::pin_width}] [expr {$y_a + 0.15}]
    enamel::pin B metal2 [expr {$ox2 - $enamel::pin_width}] [expr {$y_b - 0.15}] \
        $ox2 [expr {$y_b + 0.15}]

    # Rings
    enamel::ring p VSS $n_ix1 $iy1 $n_ix2 $iy2
    enamel::ring n VDD $p_ix1 $iy1 $p_ix2 $iy2
    enamel::outline [expr {$ox2 - $ox1}] [expr {$iy2 + $ymargin}]
    return $name
}

# ============================================================================
# Netlist
# ============================================================================

# Ports {name direction} in port order, then the devices
proc tgate::netlist {name params} {
    dict with params {}
    set ports {{A inout} {B inout} {EN in} {ENB in} {VDD inout} {VSS inout}}
    set devices [list \
        [enamel::device $name N nfet A EN  B VSS $wn $l $f] \
        [enamel::device $name P pfet A ENB B VDD $wp $l $f]]
    return [list $ports $devices]
}
