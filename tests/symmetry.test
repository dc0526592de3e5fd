# ----------------------------------------------------------------------------
# symmetry.test : extracted side A against side B of a matched pair
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set symmetry_script [file join $root cells symmetry.tcl]

proc symmetry {args} {
    global symmetry_script
    set code [catch {exec tclsh $symmetry_script {*}$args} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Side A, side B, percent and verdict of one printed row
proc row {output label} {
    foreach line [split $output \n] {
        if {[regexp "^symmetry: \\S+: $label +(\\S+) +(\\S+) (?:fF)? +(\\S+) %(.*)\$" $line -> one two percent verdict]} {
            return [list $one $two $percent [string trim $verdict]]
        }
    }
    return "no row $label"
}

# A pair netlist in fF with the given drain couplings to VSS. Both drains
# also see 10 fF to their own gate and 20 fF to S, so a drain total is its
# coupling to VSS plus 30 fF.
proc pair {name da_vss db_vss {extra ""}} {
    makeFile [string map [list @DA $da_vss @DB $db_vss @EXTRA $extra] {* pair for symmetry.test
.subckt pair DA DB GA GB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
XB S GB DB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58
+ ps=4.29 w=4 l=1
C1 DA GA 10f
C2 DB GB 1e-14
C3 DA S 20f
C4 DB S 20f
C5 DA VSS @DAf
C6 DB VSS @DBf
C7 GA S 5f
C8 GB S 5f
@EXTRA
.ends
}] $name.spice
}

proc lines_with {text pattern} {
    lsearch -all -inline [split $text \n] $pattern
}

# ============================================================================
# Figures against hand values
# ============================================================================

# Totals 100 fF and 98.99 fF, so 1.01 fF is 1.01 % of the larger
test symmetry-1 {a coupling 1.01 % larger on side A fails} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair a_larger 70 68.99]] code output
    list $code [row $output {DA/DB to VSS}] [lindex [split $output \n] end]
} -cleanup {
    removeFile a_larger.spice
} -result {1 {70.000 68.990 +1.01 {over 1.0 %}} {symmetry: 2 figure(s) over 1.0 %}}

test symmetry-2 {a coupling 1.01 % larger on side B fails} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair b_larger 68.99 70]] code output
    list $code [row $output {DA/DB to VSS}] [row $output {DA/DB total}]
} -cleanup {
    removeFile b_larger.spice
} -result {1 {68.990 70.000 -1.01 {over 1.0 %}} {98.990 100.000 -1.01 {over 1.0 %}}}

test symmetry-3 {0.99 % on side A passes} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair a_under 70 69.01]] code output
    list $code [lindex [split $output \n] end]
} -cleanup {
    removeFile a_under.spice
} -result {0 {symmetry: every figure within 1.0 %}}

test symmetry-4 {0.99 % on side B passes} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair b_under 69.01 70]] code output
    list $code [lindex [split $output \n] end]
} -cleanup {
    removeFile b_under.spice
} -result {0 {symmetry: every figure within 1.0 %}}

# 1.01 fF over the larger total of 101.01 fF is 0.9999 %, and over the
# smaller it would be 1.01 %
test symmetry-5 {the larger total is the scale, in either order} -body {
    set first [symmetry --pairs {DA DB GA GB} [pair scale_a 71.01 70]]
    set second [symmetry --pairs {DA DB GA GB} [pair scale_b 70 71.01]]
    list [lindex $first 0] [lindex $second 0] \
        [row [lindex $first 1] {DA/DB total}] [row [lindex $second 1] {DA/DB total}]
} -cleanup {
    removeFile scale_a.spice
    removeFile scale_b.spice
} -result {0 0 {101.010 100.000 +1.00 {}} {100.000 101.010 -1.00 {}}}

test symmetry-6 {a balanced pair prints every figure at 0 %} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair balanced 70 70]] code output
    list $code [llength [lines_with $output {*+0.00 %}]] [row $output {DA/DB junction area}]
} -cleanup {
    removeFile balanced.spice
} -result {0 9 {0.580 0.580 +0.00 {}}}

# GA to DB is read against GB to DA. DB then totals 102 fF and GA 17 fF.
test symmetry-7 {a coupling seen from one side only counts} -body {
    lassign [symmetry --pairs {DA DB GA GB} [pair cross 70 70 {C9 GA DB 2f}]] code output
    list $code [row $output {DA/DB to GB/GA}] [row $output {GA/GB to DB/DA}]
} -cleanup {
    removeFile cross.spice
} -result {1 {0.000 2.000 -1.96 {over 1.0 %}} {2.000 0.000 +11.76 {over 1.0 %}}}

# DA totals 8.793 fF and DB 9.215 fF, so 1.300 fF to VSS is 14.10 %
test symmetry-8 {the one-row layout of the comparator pair fails} -body {
    lassign [symmetry [file join $cases symmetry_one_row.spice]] code output
    list $code [row $output {DA/DB to VSS}] [row $output {DA/DB total}]
} -result {1 {0.734 2.034 -14.10 {over 1.0 %}} {8.793 9.215 -4.59 {over 1.0 %}}}

test symmetry-9 {the matched nets come from the family of a variant} -body {
    lassign [symmetry [file join $cases symmetry_one_row.spice]] code output
    lsort -unique [lmap line [split $output \n] {lindex $line 2}]
} -result {DA/DB GA/GB figure(s)}

test symmetry-10 {the variants with matched nets} -body {
    symmetry --names
} -result {0 {ccpair_p_w48_l0p7_f8_abba ccpair_n_w32_l1_f8_abba ccpair_p_w48_l0p35_f8_abba ccpair_n_w8_l2_f8_abba ccpair_n_w7p6_l2_f8_abba ccpair_n_w72_l2_f16_abba ccpair_p_w256_l2_f32_abba ccpair_p_w16_l2_f4_abab ccpair_p_w8_l0p5_f4_abab ccpair_p_w4_l2_f4_abab}}

test symmetry-11 {a tighter limit is taken} -body {
    lassign [symmetry --limit 0.5 --pairs {DA DB GA GB} [pair limit 70 69.49]] code output
    list $code [lindex [split $output \n] end]
} -cleanup {
    removeFile limit.spice
} -result {1 {symmetry: 2 figure(s) over 0.5 %}}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

foreach {index name extra message} {
    12 garbled_value {C9 GA GB 1.5x}        {*: '1.5x' is not a number}
    13 farad         {C9 GA GB 1.5}         {*: '1.5' is not a capacitance}
    14 short_line    {C9 GA 1f}             {*: unparsed capacitor 'C9 GA 1f'}
    15 wire          {R1 DA DB 10}          {*: wire resistance, which this check does not read}
    16 inductor      {L1 DA DB 1n}          {*: unparsed line 'L1 DA DB 1n'}
    17 no_area       {X9 DA GA S VSS nfet_01v8_lvt w=1 l=1} {*: device without ad}
    18 parameter     {X9 DA GA S VSS nfet_01v8_lvt ad=x pd=1 as=1 ps=1} {*: unparsed parameter 'ad=x'}
} {
    test symmetry-$index "a netlist with $name fails" -body {
        lassign [symmetry --pairs {DA DB GA GB} [pair $name 70 70 $extra]] code output
        list $code [string match "symmetry: */$name.spice:*" $output] [string match $message $output]
    } -cleanup {
        removeFile $name.spice
    } -result {1 1 1}
}

test symmetry-19 {a missing netlist fails} -body {
    symmetry --pairs {DA DB} [file join $cases nokit.spice]
} -match glob -result {1 {symmetry: */nokit.spice: cannot read}}

test symmetry-20 {a netlist without capacitors fails} -setup {
    set path [makeFile ".subckt bare DA DB\n.ends" bare.spice]
} -body {
    symmetry --pairs {DA DB} $path
} -cleanup {
    removeFile bare.spice
} -match glob -result {1 {symmetry: */bare.spice: no capacitance between nets}}

test symmetry-21 {a matched net that is missing fails} -body {
    symmetry --pairs {DA DC} [pair missing 70 70]
} -cleanup {
    removeFile missing.spice
} -result {1 {symmetry: net DC has no capacitance in the netlist}}

test symmetry-22 {a netlist without a subcircuit fails} -setup {
    set path [makeFile "C1 DA DB 1f" flat.spice]
} -body {
    symmetry --pairs {DA DB} $path
} -cleanup {
    removeFile flat.spice
} -match glob -result {1 {symmetry: */flat.spice: no .subckt line}}

test symmetry-23 {a cell that is no variant fails without pairs} -body {
    symmetry [pair nokit 70 70]
} -cleanup {
    removeFile nokit.spice
} -result {1 {symmetry: pair: no such variant in cells/variants.tcl}}

test symmetry-24 {a switch has no matched nets} -setup {
    set path [makeFile ".subckt tgate_wn2_wp2_l0p35_f1 A B\nC1 A B 1f\n.ends" switch.spice]
} -body {
    symmetry $path
} -cleanup {
    removeFile switch.spice
} -result {1 {symmetry: tgate_wn2_wp2_l0p35_f1: family tgate has no matched nets}}

test symmetry-25 {bad options fail} -body {
    list [symmetry --limit 0 x.spice] [symmetry --limit abc x.spice] \
        [symmetry --pairs {DA} x.spice] [lindex [symmetry --pairs {DA DB}] 0]
} -result {{1 {symmetry: --limit '0' must be a percentage above 0}} {1 {symmetry: --limit 'abc' must be a percentage above 0}} {1 {symmetry: --pairs 'DA' must name nets in pairs}} 1}

cleanupTests
