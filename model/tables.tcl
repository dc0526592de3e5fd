# ----------------------------------------------------------------------------
# tables.tcl : code transition tables of the loop model
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

set titles {
    1 {Table 1 of "Metrological modelling of sigma-delta ADC", section 2.2}
    2 {Table 2 of "Metrological modelling of sigma-delta ADC", section 2.2}
}

proc usage {} {
    return "usage: tclsh model/tables.tcl \[--order 1|2\] \[--k K\]\n"
}

proc parse {arguments} {
    set options [dict create orders {1 2} k 4]
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag eq "--help"} {
            puts -nonewline [usage]
            exit 0
        }
        if {$flag ni {--order --k}} {
            error "unknown argument '$flag'"
        }
        if {![llength $arguments]} {
            error "$flag: missing value"
        }
        set arguments [lassign $arguments value]
        switch -- $flag {
            --order { dict set options orders [model::order $value] }
            --k     { dict set options k [model::cycles $value] }
        }
    }
    return $options
}

# ============================================================================
# Printing
# ============================================================================

# Rows of cells in columns as wide as their widest cell
proc columns {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set length [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $column]} {
                lset widths $column $length
            }
            incr column
        }
    }
    foreach row $rows {
        set line ""
        foreach cell $row width $widths {
            append line [format "%-*s  " $width $cell]
        }
        puts [string trimright $line]
    }
}

proc print_table {order k} {
    global titles
    set table [model::table [model::settings -order $order] $k]

    if {$k == 4} {
        puts "Order $order, K = 4, as [dict get $titles $order]"
        puts "Weights 0.4 0.3 0.2 0.1, added for a 1 and subtracted for a 0"
    } else {
        puts "Order $order, K = $k"
        puts "Weights 2 (K + 1 - i) / (K (K + 1)), the ramp that gives 0.4 0.3 0.2 0.1 at K = 4:"
        puts "  [lmap weight [dict get $table weights] {model::fraction $weight}]"
    }
    set quantum [dict get $table quantum]
    if {$quantum eq ""} {
        puts "No interior bins, so no quantum Q and no DNL"
    } else {
        puts "Q = [model::number $quantum], the mean width of the interior bins"
    }
    puts ""

    set rows [list {"V_X range" Code "Bin width" DNL "Output code" INL}]
    foreach row [dict get $table rows] {
        dict with row {}
        lappend rows [list \
            "[model::fraction $low] < V_X < [model::fraction $high]" \
            $code \
            [expr {$width eq "" ? "" : [model::number $width]}] \
            [expr {$dnl eq "" ? "" : [model::number $dnl]}] \
            [model::number $output] \
            [model::number $inl]]
    }
    columns $rows
}

# ============================================================================
# Main
# ============================================================================

if {[catch {
    set options [parse $argv]
    set first 1
    foreach order [dict get $options orders] {
        if {!$first} {
            puts ""
        }
        print_table $order [dict get $options k]
        set first 0
    }
} message]} {
    puts stderr "tables.tcl: $message"
    exit 1
}
