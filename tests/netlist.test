# ----------------------------------------------------------------------------
# netlist.test : LVS and simulation netlists from the schematics
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

# A copy of cells/ in a scratch tree, so that build/ lands there
set tree [makeDirectory netlist_tree]
file copy [file join $root cells] $tree

# Exit code and output of netlist.sh in the scratch tree
proc netlist {args} {
    global tree
    set code [catch {exec sh [file join $tree cells netlist.sh] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 255}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc device_lines {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    lsearch -all -inline -regexp [split $text \n] {^(X|\+)}
}

set inverter logic_inv_wn1_wp2_l0p35_f1

# ============================================================================
# Both forms
# ============================================================================

test netlist-1 {the LVS form has sizes and no junction terms} -body {
    lassign [netlist $inverter] code output
    list $code $output [device_lines [file join $tree build netlist $inverter.spice]]
} -result {0 build/netlist/logic_inv_wn1_wp2_l0p35_f1.spice {{XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1} {XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1}}}

test netlist-2 {the simulation form keeps the junction areas} -body {
    lassign [netlist --sim $inverter] code output
    set lines [device_lines [file join $tree build netlist sim $inverter.spice]]
    list $code $output [llength [lsearch -all $lines {X* ad=*}]] [llength [lsearch -all $lines {+ ps=*}]]
} -result {0 build/netlist/sim/logic_inv_wn1_wp2_l0p35_f1.spice 2 2}

# ============================================================================
# Bad calls
# ============================================================================

test netlist-3 {no name, or an unknown option, prints the usage} -body {
    list [netlist] [netlist --lvs $inverter]
} -result {{2 {usage: cells/netlist.sh ?--sim? NAME}} {2 {usage: cells/netlist.sh ?--sim? NAME}}}

test netlist-4 {a name with other characters is refused} -body {
    netlist --sim logic-inv
} -result {1 {netlist.sh: 'logic-inv' is not a variant name}}

test netlist-5 {a variant without a schematic is refused} -body {
    netlist --sim logic_nokit_f1
} -result {1 {netlist.sh: no schematic cells/logic/logic_nokit_f1.sch (run tclsh cells/views.tcl)}}

removeDirectory netlist_tree
cleanupTests
