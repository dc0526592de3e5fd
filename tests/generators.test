# ----------------------------------------------------------------------------
# generators.test : parameter checks of the layout generators
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Names
# ============================================================================

test name-1 {tgate name holds every size} -setup load_generators -body {
    enamel::variant_name tgate {wn 48 wp 48 l 0.35 f 8}
} -result tgate_wn48_wp48_l0p35_f8

test name-2 {ccpair name holds type, size and pattern} -setup load_generators -body {
    enamel::variant_name ccpair {type p w 32 l 0.5 f 8 pattern abba}
} -result ccpair_p_w32_l0p5_f8_abba

test name-3 {a variant listed twice is refused} -setup load_generators -body {
    enamel::variant tgate {wn 2 wp 2 l 0.35 f 1}
    enamel::variant tgate {wn 2.0 wp 2 l 0.35 f 1}
} -returnCodes error -result {tgate_wn2_wp2_l0p35_f1: variant listed twice}

# ============================================================================
# Sizes at and past the kit's least values
# ============================================================================

test size-1 {L at the least allowed passes} -setup load_generators -body {
    dict get [tgate::check {wn 1 wp 1 l 0.35 f 1}] l
} -result 0.35

test size-2 {L just under the least allowed fails} -setup load_generators -body {
    tgate::check {wn 1 wp 1 l 0.345 f 1}
} -returnCodes error -result {tgate: l = 0.345 is below the least allowed 0.35}

test size-3 {finger width at 0.42 um passes} -setup load_generators -body {
    dict get [ccpair::check {type n w 3.36 l 1 f 8 pattern abba}] w
} -result 3.36

test size-4 {finger width just under 0.42 um fails} -setup load_generators -body {
    ccpair::check {type n w 3.32 l 1 f 8 pattern abba}
} -returnCodes error -match glob -result {ccpair: finger width w/f = 0.415 is below the kit minimum 0.42 um}

test size-5 {pfet finger width of the gate under 0.42 um fails} -setup load_generators -body {
    tgate::check {wn 8 wp 3 l 0.35 f 8}
} -returnCodes error -result {tgate: finger width wp/f = 0.375 is below the kit minimum 0.42 um}

test size-6 {a finger width off the 5 nm grid fails} -setup load_generators -body {
    tgate::check {wn 1.001 wp 1 l 0.35 f 1}
} -returnCodes error -result {tgate: finger width wn/f = 1.001 um is off the 0.005 um grid}

test size-6a {a finger width half a grid step off fails} -setup load_generators -body {
    ccpair::check {type n w 8.02 l 1 f 8 pattern abba}
} -returnCodes error -result {ccpair: finger width w/f = 1.0025 um is off the 0.005 um grid}

test size-6b {the grid check passes a whole number of steps} -body {
    source [file join $root cells conventions.tcl]
    enamel::on_grid width 1.005
} -result 1.005

# Each of the two rows holds an abba group of each device
test size-7 {abba needs two units of each device in each row} -setup load_generators -body {
    list [catch {ccpair::check {type p w 12 l 0.5 f 4 pattern abba}} four] $four \
        [catch {ccpair::check {type p w 12 l 0.5 f 12 pattern abba}} twelve] $twelve \
        [dict get [ccpair::check {type p w 16 l 0.5 f 16 pattern abba}] f]
} -result {1 {ccpair: pattern abba needs f to be a multiple of 8, got 4} 1 {ccpair: pattern abba needs f to be a multiple of 8, got 12} 16}

test size-8 {abab needs one unit of each device in each row} -setup load_generators -body {
    list [catch {ccpair::check {type p w 12 l 0.5 f 6 pattern abab}} six] $six \
        [dict get [ccpair::check {type p w 12 l 0.5 f 4 pattern abab}] f]
} -result {1 {ccpair: pattern abab needs f to be a multiple of 4, got 6} 4}

test size-9 {the upper row of an abba pair of 16 fingers} -setup load_generators -body {
    ccpair::units 16 abba
} -result {A B B A A B B A}

# ============================================================================
# Garbled and missing parameters
# ============================================================================

test garbled-1 {a width that is not a number} -setup load_generators -body {
    tgate::check {wn 4u wp 4 l 0.35 f 2}
} -returnCodes error -result {tgate: wn = '4u' is not a number}

test garbled-2 {a finger count that is not whole} -setup load_generators -body {
    tgate::check {wn 4 wp 4 l 0.35 f 2.5}
} -returnCodes error -result {tgate: f = '2.5' is not a whole number}

test garbled-3 {an odd finger count for a pair} -setup load_generators -body {
    ccpair::check {type p w 12 l 0.5 f 3 pattern abab}
} -returnCodes error -result {ccpair: f = 3 must be even}

test garbled-4 {a device type the library does not draw} -setup load_generators -body {
    ccpair::check {type x w 12 l 0.5 f 4 pattern abba}
} -returnCodes error -result {ccpair: type = 'x' is not one of n, p}

test garbled-5 {an unknown parameter} -setup load_generators -body {
    tgate::check {wn 4 wp 4 l 0.35 f 2 nf 2}
} -returnCodes error -result {tgate: unknown parameter nf}

test garbled-6 {an odd-length parameter list} -setup load_generators -body {
    tgate::check {wn 4 wp 4 l 0.35 f}
} -returnCodes error -result {tgate: parameters must be name and value pairs, got 'wn 4 wp 4 l 0.35 f'}

test missing-1 {a missing length} -setup load_generators -body {
    tgate::check {wn 4 wp 4 f 2}
} -returnCodes error -result {tgate: parameter l is missing}

test missing-2 {a missing pattern} -setup load_generators -body {
    ccpair::check {type n w 8 l 1 f 4}
} -returnCodes error -result {ccpair: parameter pattern is missing}

# ============================================================================
# A bad table draws nothing
# ============================================================================

foreach {index table message} {
    1 bad_length.tcl  {tgate: l = 0.3 is below the least allowed 0.35}
    2 bad_garbled.tcl {ccpair: w = 'eight' is not a number}
    3 bad_missing.tcl {ccpair: parameter f is missing}
} {
    test nothing-$index "$table stops the build before any cell is drawn" -body {
        set outdir [makeDirectory build_$index]
        lassign [run_build [file join $cases $table] $outdir] code output
        list $code [string match "*build: $message*" $output] \
            [glob -nocomplain -directory $outdir -types f */*]
    } -cleanup {
        removeDirectory build_$index
    } -result {1 1 {}}
}

cleanupTests
