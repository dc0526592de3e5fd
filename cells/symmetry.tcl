#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# symmetry.tcl : extracted side A against side B of matched cells
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here conventions.tcl]
enamel::load_families
source [file join $here variants.tcl]

namespace eval symmetry {
    variable limit 1.0
    variable usage "usage: tclsh cells/symmetry.tcl ?--limit PERCENT? ?--pairs {A B ...}? NETLIST ...\n       tclsh cells/symmetry.tcl --names"
}

# ============================================================================
# Reading the extracted netlist
# ============================================================================

proc symmetry::value {dictionary args} {
    set default [lindex $args end]
    set keys [lrange $args 0 end-1]
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return $default
}

# Value of a SPICE number with its scale suffix, 1.5e-15 or 1.5f
proc symmetry::number {value} {
    set scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $value -> number suffix]} {
        error "'$value' is not a number"
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Capacitance in F, bounded so that a lost suffix is caught
proc symmetry::farad {value} {
    set farad [number $value]
    if {$farad > 1e-6} {
        error "'$value' is not a capacitance"
    }
    return $farad
}

# Cell name, capacitance of each net pair and junction area and perimeter
# of each device terminal net
proc symmetry::read {path} {
    if {[catch {open $path} channel]} {
        error "$path: cannot read"
    }
    set text [::read $channel]
    close $channel

    # Continuation lines join the line above
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cell ""
    set couplings {}
    set junctions {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set cell [lindex $words 1]
            }
            .ends {}
            c* {
                if {[llength $words] != 4} {
                    error "$path:$number: unparsed capacitor '$line'"
                }
                lassign $words -> one two value
                if {[catch {farad $value} farad]} {
                    error "$path:$number: $farad"
                }
                if {$one ne $two} {
                    set key [lsort [list $one $two]]
                    dict set couplings $key [expr {[symmetry::value $couplings $key 0.0] + $farad}]
                }
            }
            r* {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} ohm]} {
                    error "$path:$number: unparsed resistor '$line'"
                }
                # Ties of a net to ground are not wiring
                if {"0" ni [lrange $words 1 2] && $ohm < 1e9} {
                    error "$path:$number: wire resistance, which this check does not read"
                }
            }
            x* {
                if {[llength $words] < 6} {
                    error "$path:$number: unparsed device '$line'"
                }
                lassign $words -> drain gate source body
                set sizes {}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value] || [catch {number $value} value]} {
                        error "$path:$number: unparsed parameter '$word'"
                    }
                    dict set sizes $key $value
                }
                foreach {net area perimeter} [list $drain ad pd $source as ps] {
                    foreach key [list $area $perimeter] name {area perimeter} {
                        if {![dict exists $sizes $key]} {
                            error "$path:$number: device without $key"
                        }
                        dict set junctions $net $name \
                            [expr {[symmetry::value $junctions $net $name 0.0] + [dict get $sizes $key]}]
                    }
                }
            }
            default {
                error "$path:$number: unparsed line '$line'"
            }
        }
    }
    if {$cell eq ""} {
        error "$path: no .subckt line"
    }
    if {![dict size $couplings]} {
        error "$path: no capacitance between nets"
    }
    return [list $cell $couplings $junctions]
}

# ============================================================================
# Figures
# ============================================================================

proc symmetry::coupling {couplings one two} {
    symmetry::value $couplings [lsort [list $one $two]] 0.0
}

proc symmetry::nets {couplings} {
    lsort -unique [concat {*}[dict keys $couplings]]
}

# Net names seen from the other side
proc symmetry::partner {pairs net} {
    foreach {a b} $pairs {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return $net
}

# Rows of {label side-A side-B percent}. Every coupling of a matched net is
# taken in percent of the larger total of the two nets, and the junctions in
# percent of the larger of the two.
proc symmetry::figures {couplings junctions pairs} {
    set nets [nets $couplings]
    set rows {}
    foreach {a b} $pairs {
        foreach net [list $a $b] {
            if {$net ni $nets} {
                error "net $net has no capacitance in the netlist"
            }
        }
        set totals {}
        foreach net [list $a $b] {
            set total 0.0
            foreach other $nets {
                if {$other ne $net} {
                    set total [expr {$total + [coupling $couplings $net $other]}]
                }
            }
            lappend totals $total
        }
        set scale [tcl::mathfunc::max {*}$totals]
        lappend rows [list "$a/$b total" {*}$totals [expr {100 * ([lindex $totals 0] - [lindex $totals 1]) / $scale}]]
        foreach other $nets {
            if {$other in [list $a $b]} {
                continue
            }
            set one [coupling $couplings $a $other]
            set two [coupling $couplings $b [partner $pairs $other]]
            if {$one == 0 && $two == 0} {
                continue
            }
            set name [expr {[partner $pairs $other] eq $other ? $other : "$other/[partner $pairs $other]"}]
            lappend rows [list "$a/$b to $name" $one $two \
                [expr {100 * ($one - $two) / $scale}]]
        }
        foreach name {area perimeter} {
            set one [symmetry::value $junctions $a $name 0.0]
            set two [symmetry::value $junctions $b $name 0.0]
            set larger [expr {max($one, $two)}]
            if {$larger > 0} {
                lappend rows [list "$a/$b junction $name" $one $two [expr {100 * ($one - $two) / $larger}]]
            }
        }
    }
    return $rows
}

# Prints the rows of one netlist and returns the number over the limit
proc symmetry::check {path pairs limit} {
    lassign [read $path] cell couplings junctions
    if {$pairs eq ""} {
        set pairs [matched_pairs $cell]
    }
    set over 0
    foreach row [figures $couplings $junctions $pairs] {
        lassign $row label one two percent
        if {[string match *junction* $label]} {
            set values [format "%9.3f %9.3f    " $one $two]
        } else {
            set values [format "%9.3f %9.3f fF " [expr {$one / 1e-15}] [expr {$two / 1e-15}]]
        }
        set verdict ""
        if {abs($percent) > $limit} {
            set verdict "  over $limit %"
            incr over
        }
        puts [format "symmetry: %s: %-28s %s %+7.2f %%%s" $cell $label $values $percent $verdict]
    }
    return $over
}

# Matched nets of a variant, from its family
proc symmetry::matched_pairs {cell} {
    if {![dict exists $enamel::variants $cell]} {
        error "$cell: no such variant in cells/variants.tcl"
    }
    set family [dict get $enamel::variants $cell family]
    if {![dict exists $enamel::matched $family]} {
        error "$cell: family $family has no matched nets"
    }
    return [dict get $enamel::matched $family]
}

# ============================================================================
# Main
# ============================================================================

proc symmetry::main {arguments} {
    variable limit
    variable usage
    set pairs ""
    if {$arguments eq "--names"} {
        puts [join [lmap cell [dict keys $enamel::variants] {
            expr {[dict exists $enamel::matched [dict get $enamel::variants $cell family]] ? $cell : [continue]}
        }]]
        return 0
    }
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments flag value]
        switch -- $flag {
            --limit {
                if {![string is double -strict $value] || !($value > 0 && $value < 100)} {
                    error "--limit '$value' must be a percentage above 0"
                }
                set limit $value
            }
            --pairs {
                if {![llength $value] || [llength $value] % 2} {
                    error "--pairs '$value' must name nets in pairs"
                }
                set pairs $value
            }
            default {
                error "unknown argument '$flag'\n$usage"
            }
        }
    }
    if {![llength $arguments]} {
        error "no netlist given\n$usage"
    }
    set over 0
    foreach path $arguments {
        incr over [check $path $pairs $limit]
    }
    if {$over} {
        puts "symmetry: $over figure(s) over $limit %"
        return 1
    }
    puts "symmetry: every figure within $limit %"
    return 0
}

if {[catch {symmetry::main $argv} result]} {
    puts stderr "symmetry: $result"
    exit 1
}
exit $result
