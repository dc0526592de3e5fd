# ----------------------------------------------------------------------------
# outline.test : every layer of a built cell inside its outline
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set outline_script [file join $root cells outline.py]
set outline_cases  [makeDirectory outline_cases]
exec klayout -b -r [file join $cases outline_cases.py] -rd out=$outline_cases

# Exit code and output of the check on the given files
proc outline {args} {
    global outline_script
    set code [catch {exec klayout -b -r $outline_script -rd gds=[join $args]} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc case {name} {
    global outline_cases
    file join $outline_cases $name.gds
}

# ============================================================================
# Outlines
# ============================================================================

# 1.38 um x 0.92 um is 1.2696 um2
test outline-1 {a cell that fills its outline passes with its area} -body {
    outline [case exact]
} -result {0 {outline: exact: 1.38 um x 0.92 um, 1.27 um2}}

test outline-2 {an implant 5 nm below the outline fails} -body {
    outline [case below]
} -result {1 {outline: below: layer 94/20 reaches 0.005 um below the outline}}

test outline-3 {a well 0.18 um left of the outline fails} -body {
    outline [case left]
} -result {1 {outline: left: layer 64/20 reaches 0.180 um left of the outline}}

test outline-4 {an implant 5 nm right of the outline fails} -body {
    outline [case right]
} -result {1 {outline: right: layer 94/20 reaches 0.005 um right of the outline}}

test outline-5 {metal 5 nm above the outline fails} -body {
    outline [case above]
} -result {1 {outline: above: layer 68/20 reaches 0.005 um above the outline}}

test outline-6 {a width 5 nm past three steps fails} -body {
    outline [case wide]
} -result {1 {outline: wide: width 1.385 um is not a whole number of 0.46 um steps}}

test outline-7 {a height 5 nm short of two steps fails} -body {
    outline [case short]
} -result {1 {outline: short: height 0.915 um is not a whole number of 0.46 um steps}}

test outline-8 {an outline away from the origin fails} -body {
    outline [case moved]
} -result {1 {outline: moved: the outline starts at 0.460 0.000, not at the origin}}

test outline-9 {one bad file among good ones fails the run} -body {
    outline [case exact] [case below]
} -result {1 {outline: exact: 1.38 um x 0.92 um, 1.27 um2
outline: below: layer 94/20 reaches 0.005 um below the outline}}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test outline-10 {a cell without an outline box fails} -body {
    outline [case unbounded]
} -result {1 {outline: unbounded: no outline box on layer 235/4}}

test outline-11 {two outline boxes fail} -body {
    outline [case twice]
} -result {1 {outline: twice: layer 235/4 must hold exactly one box, found 2 shapes}}

test outline-12 {an empty cell fails} -body {
    outline [case empty]
} -result {1 {outline: empty: no outline box on layer 235/4}}

test outline-13 {a second top cell fails} -body {
    outline [case two]
} -match glob -result {1 {outline: */two.gds: the top cell must be two alone, found spare two}}

test outline-14 {a top cell named otherwise fails} -body {
    outline [case misnamed]
} -match glob -result {1 {outline: */misnamed.gds: the top cell must be misnamed alone, found other}}

test outline-15 {a missing file fails} -body {
    outline [file join $outline_cases nokit.gds]
} -match glob -result {1 {outline: */nokit.gds: no such file}}

test outline-16 {a file that is no GDS fails} -setup {
    set path [makeFile "not a stream" garbled.gds]
} -body {
    outline $path
} -cleanup {
    removeFile garbled.gds
} -match glob -result {1 {outline: */garbled.gds: not a readable GDS (*)}}

test outline-17 {no file given fails} -body {
    outline
} -result {2 {outline: no GDS given (klayout -b -r cells/outline.py -rd gds=PATH)}}

# ============================================================================
# Generators
# ============================================================================

# The small switch holds both kinds of ring
set switch_table [makeFile {enamel::variant tgate {wn 2 wp 2 l 0.35 f 1}} switch_table.tcl]

test outline-18 {the generators draw the small switch inside its outline} -body {
    set outdir [makeDirectory outline_build]
    lassign [run_build $switch_table $outdir] code output
    list $code [outline [file join $outdir gds tgate_wn2_wp2_l0p35_f1.gds]]
} -cleanup {
    removeDirectory outline_build
} -result {0 {0 {outline: tgate_wn2_wp2_l0p35_f1: 7.36 um x 5.98 um, 44.01 um2}}}

test outline-19 {a ring margin without the tap implant is caught} -body {
    set copy [makeDirectory outline_patched]
    file copy [file join $root cells] $copy
    exec patch -s -p1 -d $copy < [file join $cases outline_overhang.patch]
    set outdir [file join $copy build]
    lassign [run_build $switch_table $outdir $copy] code output
    list $code [outline [file join $outdir gds tgate_wn2_wp2_l0p35_f1.gds]]
} -cleanup {
    removeDirectory outline_patched
} -result {0 {1 {outline: tgate_wn2_wp2_l0p35_f1: layer 94/20 reaches 0.125 um left of the outline}}}

removeFile switch_table.tcl
removeDirectory outline_cases
cleanupTests
