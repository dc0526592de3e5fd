# ----------------------------------------------------------------------------
# netlist.test : LVS and simulation netlists from the schematics
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

# A copy of cells/, blocks/ and the bench schematics in a scratch tree, so
# that build/ lands there
set tree [makeDirectory netlist_tree]
file copy [file join $root cells] [file join $root blocks] $tree
file mkdir [file join $tree benches]
file copy [file join $root benches ota_loop.sch] [file join $tree benches]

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
} -result {{2 {usage: cells/netlist.sh ?--sim | --block | --bench? NAME}} {2 {usage: cells/netlist.sh ?--sim | --block | --bench? NAME}}}

test netlist-4 {a name with other characters is refused} -body {
    netlist --sim logic-inv
} -result {1 {netlist.sh: 'logic-inv' is not a variant name}}

test netlist-5 {a variant without a schematic is refused} -body {
    netlist --sim logic_nokit_f1
} -result {1 {netlist.sh: no schematic cells/logic/logic_nokit_f1.sch (run tclsh cells/views.tcl)}}

# ============================================================================
# Blocks and benches
# ============================================================================

proc file_lines {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    split [string trimright $text \n] \n
}

test netlist-6 {a block keeps its own subcircuit alone, ports in symbol order} -body {
    lassign [netlist --block ota] code output
    set lines [file_lines [file join $tree build netlist ota.spice]]
    list $code $output [lsearch -all -inline -regexp $lines {^\.(subckt|ends)}] \
        [llength [lsearch -all -regexp $lines {^x}]]
} -result {0 build/netlist/ota.spice {{.subckt ota INP INN OUTP OUTN CMC VCMI IBIAS RST VDD VSS} .ends} 14}

test netlist-7 {a bench becomes a deck with a title, no subcircuits and .end} -body {
    lassign [netlist --bench ota_loop] code output
    set lines [file_lines [file join $tree build bench ota_loop.sp]]
    list $code $output [lindex $lines 0] [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^\.subckt}]] \
        [llength [lsearch -all -regexp $lines {^\.control}]] \
        [llength [lsearch -all -regexp $lines {^XOTA[123] }]]
} -result {0 build/bench/ota_loop.sp {* ota_loop : netlisted by xschem from benches/ota_loop.sch} .end 0 1 3}

test netlist-8 {a block or bench without a schematic is refused} -body {
    list [netlist --block nokit] [netlist --bench nokit]
} -result {{1 {netlist.sh: no schematic blocks/nokit/nokit.sch}} {1 {netlist.sh: no schematic benches/nokit.sch}}}

# A bench whose code block was lost would run no analysis and print nothing
test netlist-9 {a bench without a .control section is refused} -setup {
    set fd [open [file join $tree benches ota_loop.sch]]
    set text [read $fd]
    close $fd
    regsub {C \{devices/code_shown.sym\} [^\n]* \{name=control .*} $text {} text
    set fd [open [file join $tree benches nocontrol.sch] w]
    puts -nonewline $fd $text
    close $fd
} -body {
    lindex [split [lindex [netlist --bench nocontrol] 1] \n] 0
} -result {netlist.sh: nocontrol: the deck has no .control section}

removeDirectory netlist_tree
cleanupTests
