# ----------------------------------------------------------------------------
# char.test : kit path of the characterisation decks
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set decks {tgate_ron pfet_gm nfet_offset}
set char_run [makeDirectory char_run]

# Runs a deck with the given PDK_ROOT; returns {exit-code figure-lines}
proc deck_status {deck kit_root} {
    global root env char_run
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $kit_root
    set here [pwd]
    cd $char_run
    set code [catch {
        exec ngspice -b [file join $root benches char $deck.sp] 2>@1
    } output options]
    cd $here
    unset env(PDK_ROOT)
    array set env $saved
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS"
            ? [lindex [dict get $options -errorcode] 2] : 255}]
    }
    set figures [regexp -all -line {^\w+\.\w+\.\w+ = } $output]
    return [list $code $figures]
}

# ============================================================================
# Missing and garbled kits
# ============================================================================

test char-1 {a kit root that does not exist stops every deck before a figure} -body {
    lmap deck $decks {deck_status $deck /nonexistent/nokit}
} -result {{1 0} {1 0} {1 0}}

# An empty library has none of the corner sections
test char-2 {an empty model library stops every deck before a figure} -setup {
    set empty [makeDirectory empty_kit]
    set library [file join $empty sky130A libs.tech combined sky130.lib.spice]
    file mkdir [file dirname $library]
    close [open $library w]
} -body {
    lmap deck $decks {deck_status $deck $empty}
} -result {{1 0} {1 0} {1 0}}

cleanupTests
