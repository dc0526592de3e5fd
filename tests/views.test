# ----------------------------------------------------------------------------
# views.test : schematics and symbols follow the variants table
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test views-1 {every committed view equals the one the table gives} -body {
    exec tclsh [file join $root cells views.tcl] --check
} -match glob -result {views.tcl: * view files up to date}

test views-4 {a size changed in the table but not in the views fails} -setup {
    set copy [makeDirectory views_copy]
    file copy [file join $root cells] $copy
    set table [file join $copy cells variants.tcl]
    set fd [open $table]
    set text [read $fd]
    close $fd
    set fd [open $table w]
    puts -nonewline $fd [string map {{wn 2   wp 2 } {wn 3   wp 2 }} $text]
    close $fd
} -body {
    list [catch {exec tclsh [file join $copy cells views.tcl] --check} output] \
        [regexp {tgate_wn3_wp2_l0p35_f1.sch: missing} $output] \
        [regexp {tgate_wn2_wp2_l0p35_f1.sch: no such variant} $output]
} -cleanup {
    removeDirectory views_copy
} -result {1 1 1}

test views-2 {the port order of a pair} -body {
    exec tclsh [file join $root cells views.tcl] --ports ccpair_p_w48_l0p35_f8_abba
} -result {DA DB GA GB S VDD}

test views-3 {an unknown variant has no ports} -body {
    exec tclsh [file join $root cells views.tcl] --ports nokit_cell
} -returnCodes error -result {views.tcl: nokit_cell: no such variant in cells/variants.tcl}

# The views check the grid themselves, because a table is read without the
# generators' own checks
proc views_with {entry} {
    set copy [makeDirectory views_grid]
    file copy -force [file join $::root cells] $copy
    set fd [open [file join $copy cells variants.tcl] a]
    puts $fd "enamel::variant ccpair {$entry}"
    close $fd
    return [file join $copy cells views.tcl]
}

test views-5 {a finger half a grid step off has no views} -body {
    set script [views_with {type n w 8.02 l 1 f 8 pattern abba}]
    list [catch {exec tclsh $script --ports ccpair_n_w8p02_l1_f8_abba} output] $output
} -cleanup {
    removeDirectory views_grid
} -result {1 {views.tcl: ccpair_n_w8p02_l1_f8_abba: A width per finger = 1.0025 um is off the 0.005 um grid}}

test views-6 {a finger on the grid has views} -body {
    set script [views_with {type n w 8.04 l 1 f 8 pattern abba}]
    exec tclsh $script --ports ccpair_n_w8p04_l1_f8_abba
} -cleanup {
    removeDirectory views_grid
} -result {DA DB GA GB S VSS}

cleanupTests
