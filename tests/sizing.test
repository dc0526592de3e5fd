# ----------------------------------------------------------------------------
# sizing.test : noise budget figures, limits and picks of the sizing
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root sizing budget.tcl]

# ============================================================================
# Helpers
# ============================================================================

# The default limits path is relative, so the script runs from the root
proc sizing {args} {
    global root
    set here [pwd]
    cd $root
    try {
        exec tclsh [file join $root sizing sizing.tcl] {*}$args
    } finally {
        cd $here
    }
}

# Exit code and last line of a run
proc sizing_status {args} {
    set code [catch {sizing {*}$args} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [lindex [split [string trimright $output] \n] end]]
}

# Value printed after the label of one line
proc figure {output label} {
    foreach line [split $output \n] {
        if {[string first $label $line] == 0} {
            return [string trim [string range $line [string length $label] end]]
        }
    }
    return ""
}

proc within_percent {expected actual} {
    expr {[string is double -strict $actual]
          && abs($actual - $expected) <= 0.01 * abs($expected)}
}
customMatch percent within_percent

# A hundredth in power is 0.043 dB
proc within_decibel {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.05}
}
customMatch decibel within_decibel

set at_least_two {apply {{x} {expr {$x >= 2}}}}
set near_two     {apply {{x} {expr {-abs($x - 2)}}}}

# ============================================================================
# Noise terms against hand values
# ============================================================================

test budget-1 {Eq. 1, 7.78 + 80.50 + 11.96 dB} -body {
    budget::snr_ideal 1 2 128
} -match decibel -result 100.24

test budget-2 {Eq. 3, 1.44 / 48 times 19.48 over 3.436e10} -body {
    budget::quantisation 1.2 2 128
} -match percent -result 1.701e-11

test budget-3 {Eq. 4 doubled at 358.15 K, 1 pF and M = 128 in volts rms} -body {
    expr {sqrt([budget::thermal_differential 358.15 1e-12 128])}
} -match percent -result 17.58e-6

test budget-4 {Eq. 4 at 300 K, 1 pF and M = 256} -body {
    budget::thermal 300 1e-12 256
} -match percent -result 6.472e-11

test budget-5 {Eq. 6, 1.44 times 3.948e-11 over 1536} -body {
    budget::jitter 1.2 20e3 50e-12 128
} -match percent -result 3.701e-14

test budget-6 {K_int of Table 1, 0.001875 times exp(5.667)} -body {
    budget::k_int 0.3e-3 5e-3 1e-12 4e-12 1
} -match percent -result 0.5420

test budget-7 {Eq. 5 of Table 1 at M = 8192, 0.5420 / 8192 times exp(-12.21)} -body {
    budget::settling_db 0.3e-3 5e-3 1e-12 4e-12 1 25e3 8192
} -match decibel -result -94.81

# Both phases on both halves give 4 kT / C
test budget-8 {Cx2 of 0.16 pF at 358.15 K, 1.236e-7 V2 times 1.569e-6} -body {
    budget::second_stage 358.15 0.16e-12 1 128
} -match percent -result 1.939e-13

test budget-9 {swing of integrator 1, 0.2688 V per side in a 0.35 V half} -body {
    set swing [budget::swing 2.24 0.4 0.6 0.6 0.25 0.95]
    lmap name {low high used margin} {format %.3f [dict get $swing $name]}
} -result {0.331 0.869 0.768 0.081}

test budget-10 {noise powers add} -body {
    budget::total 0 1e-12 2e-12
} -match percent -result 3e-12

test budget-11 {bisection finds the root of x^2 - 2} -body {
    format %.6f [budget::bisect {apply {{x} {expr {$x * $x - 2}}}} 0 2]
} -result 1.414214

# ============================================================================
# Limits of the procs
# ============================================================================

test budget-12 {a fraction of 1 passes} -body {
    budget::fraction a1 1
} -result 1.0

test budget-13 {a fraction just over 1 fails} -body {
    budget::fraction a1 1.0001
} -returnCodes error -result {a1: 1.0001 must be at most 1}

test budget-14 {a fraction of 0 fails} -body {
    budget::fraction a1 0
} -returnCodes error -result {a1: 0.0 must be above 0}

test budget-15 {just above absolute zero passes} -body {
    format %.2f [budget::kelvin -273.14]
} -result 0.01

test budget-16 {absolute zero fails} -body {
    budget::kelvin -273.15
} -returnCodes error -result {temperature: -273.15 C is at or below absolute zero}

test budget-17 {under absolute zero fails} -body {
    budget::kelvin -273.16
} -returnCodes error -result {temperature: -273.16 C is at or below absolute zero}

test budget-18 {VCM under the window fails} -body {
    budget::swing 2.24 0.4 0.6 0.2 0.25 0.95
} -returnCodes error -result {swing: VCM 0.2 is not inside the window 0.25 V to 0.95 V}

test budget-19 {VCM on the window edge fails} -body {
    budget::swing 2.24 0.4 0.6 0.25 0.25 0.95
} -returnCodes error -result {swing: VCM 0.25 is not inside the window 0.25 V to 0.95 V}

test budget-20 {dB of zero power fails} -body {
    budget::db 0
} -returnCodes error -result {db: power '0' must be above 0}

test budget-21 {dB of a negative power fails} -body {
    budget::db -1e-12
} -returnCodes error -result {db: power '-1e-12' must be above 0}

test budget-22 {a negative noise term fails} -body {
    budget::total 1e-12 -1e-13
} -returnCodes error -result {total: noise power '-1e-13' must be 0 or above}

test budget-23 {bisection without a sign change fails} -body {
    budget::bisect {apply {{x} {expr {$x * $x + 1}}}} -1 1
} -returnCodes error -result {bisect: no sign change between -1 and 1}

# Overflow reaches Inf without an error, and the Inf is refused only where a
# later proc checks it again. A cs-max of 1e999 never ends the candidate loop.
test budget-24 {an overflowing number is refused} -body {
    budget::number gm 1e999
} -returnCodes error -result {gm: Inf is out of range}

# ============================================================================
# Picks in either order
# ============================================================================

test budget-25 {least of ascending candidates} -body {
    budget::least {1 2 3} $at_least_two
} -result 2

test budget-26 {least of the same candidates out of order} -body {
    budget::least {3 1 2} $at_least_two
} -result 2

test budget-27 {greatest of ascending candidates} -body {
    budget::greatest {1 2 3} $at_least_two
} -result 3

test budget-28 {greatest of the same candidates out of order} -body {
    budget::greatest {3 1 2} $at_least_two
} -result 3

test budget-29 {best of ascending candidates} -body {
    budget::best {1 2 3} $near_two
} -result 2

test budget-30 {best of the same candidates out of order} -body {
    budget::best {3 1 2} $near_two
} -result 2

test budget-31 {least with no candidate that meets is empty} -body {
    budget::least {0 1} $at_least_two
} -result {}

# ============================================================================
# Design run against hand values
# ============================================================================

test sizing-1 {M is 5.12 MHz over 40 kHz} -body {
    figure [sizing --design] "M = fs / 2 f0"
} -result {128 (fs = 5.12 MHz)}

test sizing-2 {Cs1 of the binding row and 8 dB margin} -body {
    figure [sizing --design] "Cs1, the least that meets the target"
} -result {10 units, 0.800 pF}

test sizing-3 {Cf1 is 10 units over a1 = 0.4} -body {
    figure [sizing --design] "Cf1 = Cs1 / a1"
} -result {25 units, 2.000 pF}

test sizing-4 {kT/C at 0.8 pF and 358.15 K, sqrt(3.863e-10) V} -body {
    lindex [figure [sizing --design] "kT/C, Eq. 4 doubled"] 0
} -match percent -result 19.65

test sizing-5 {quantisation, 0.212 V rms at 85.1 dB} -body {
    lindex [figure [sizing --design] "quantisation, loop model"] 0
} -match percent -result 11.79

test sizing-6 {second integrator, 4.848e-13 + 3.879e-13 V2} -body {
    lindex [figure [sizing --design] "second integrator"] 0
} -match percent -result 0.934

test sizing-7 {gm / (2 pi Cs1) at 88 uS and 0.8 pF} -body {
    lindex [figure [sizing --design] "gm / (2 pi Cs1) at gm = 88 uS"] 0
} -match percent -result 17.51

test sizing-8 {tail of 2 x 88 uS / 15.8 and MIM of 70 units at 85.8 um2} -body {
    figure [sizing --design] "binding pick"
} -result {0.800 pF, OTA 1 tail 11.1 uA, MIM 6006 um2}

test sizing-9 {Eq. 1 of the paper at M = 256, 7.78 + 95.55 + 11.96 dB} -body {
    lindex [figure [sizing --paper] "Eq. 1 at M = 256"] 0
} -match decibel -result 115.30

test sizing-10 {K_int least at 0.6 V x 0.4 x 88 uS / 1.4} -body {
    figure [sizing --design] "I_SR where K_int is least"
} -result {15.1 uA}

test sizing-11 {least I_SR where the R9 table clears 88 dB at 10 uA} -body {
    set output [sizing --design --gm 70e-6 --isr 10e-6]
    list [figure $output "least I_SR at gm = 70 uS"] \
        [lindex [regexp -inline -line {^\s+70\.0\s+10\.0\s+(\S+)$} $output] 1]
} -result {{8.39 uA} 88.5}

test sizing-11a {an overflowing Cs1 bound is refused} -body {
    sizing_status --design --cs-max 1e999
} -result {1 {sizing: cs-max: Inf is out of range}}

test sizing-11b {a limits row with a comment after its minimum} -setup {
    set path [makeFile {[[spec]]
name = "sndr"
min  = 70  # dB

[[spec]]
name = "sndr_stretch"
min  = 80
} limits_comment.toml]
} -body {
    figure [sizing --design --limits $path] "binding row, margin, target"
} -cleanup {
    removeFile limits_comment.toml
} -result {70.0 dB + 8.0 dB = 78.0 dB}

test budget-32 {equal values pick the smaller candidate in either order} -body {
    list [budget::best {3 1 2} {apply {{x} {expr {$x >= 2 ? 1 : 0}}}}] \
        [budget::best {2 3 1} {apply {{x} {expr {$x >= 2 ? 1 : 0}}}}]
} -result {2 2}

# ============================================================================
# Picks against the target
# ============================================================================

test sizing-12 {a 6 dB margin picks 6 units} -body {
    figure [sizing --design --margin 6] "Cs1, the least that meets the target"
} -result {6 units, 0.480 pF}

test sizing-13 {a larger target never picks a smaller Cs1} -body {
    set picks [lmap margin {0 2 4 6 7 8} {
        lindex [figure [sizing --design --margin $margin] "Cs1, the least that meets the target"] 0
    }]
    expr {$picks eq [lsort -integer $picks]}
} -result 1

# ============================================================================
# Limits of the script
# ============================================================================

test sizing-14 {a1 just over 1 fails} -body {
    sizing_status --design --a1 1.0001
} -result {1 {sizing: a1: 1.0001 must be at most 1}}

test sizing-15 {a1 of 0 fails} -body {
    sizing_status --design --a1 0
} -result {1 {sizing: a1: 0.0 must be above 0}}

test sizing-16 {g just over 1 fails} -body {
    sizing_status --design --g 1.0001
} -result {1 {sizing: g: 1.0001 must be at most 1}}

test sizing-17 {a gm of 0 fails} -body {
    sizing_status --design --gm 0
} -result {1 {sizing: gm: 0.0 must be above 0}}

test sizing-18 {absolute zero fails} -body {
    sizing_status --design --temperature -273.15
} -result {1 {sizing: temperature: -273.15 C is at or below absolute zero}}

test sizing-19 {under absolute zero fails} -body {
    sizing_status --design --temperature -273.16
} -result {1 {sizing: temperature: -273.16 C is at or below absolute zero}}

test sizing-20 {a negative margin fails} -body {
    sizing_status --design --margin -0.01
} -result {1 {sizing: margin: -0.01 dB must be at least 0}}

test sizing-21 {a margin of 0 picks the least candidate} -body {
    set output [sizing --design --margin 0]
    figure $output "Cs1, the least that meets the target"
} -result {2 units, 0.160 pF}

test sizing-22 {vrefp equal to vrefn fails} -body {
    sizing_status --design --vrefp 0.3
} -result {1 {sizing: vrefp: 0.3 V must be above vrefn}}

test sizing-23 {window-low under 0 fails} -body {
    sizing_status --design --window-low -0.01
} -result {1 {sizing: window-low: -0.01 V must be at least 0}}

test sizing-24 {no Cs1 up to 0.5 pF meets the target} -body {
    sizing_status --design --cs-max 0.5e-12
} -result {1 {sizing: no Cs1 up to 0.50 pF reaches 78.0 dB at M = 128; the best is 77.06 dB at 0.480 pF}}

test sizing-25 {an fs that is no whole multiple of 2 f0 fails} -body {
    sizing_status --design --fs 5.13e6
} -result {1 {sizing: fs / (2 f0) = 128.25 is not a whole number}}

# ============================================================================
# Missing and garbled arguments
# ============================================================================

test sizing-26 {a gm that is no number fails} -body {
    sizing_status --design --gm abc
} -result {1 {sizing: gm: 'abc' is not a number}}

test sizing-27 {a gm without a value fails} -body {
    sizing_status --design --gm
} -result {1 {sizing: --gm: missing value}}

test sizing-28 {an unknown option fails} -body {
    sizing_status --design --nokit 1
} -result {1 {sizing: unknown argument '--nokit'}}

test sizing-29 {a gm of nan fails} -body {
    sizing_status --design --gm nan
} -result {1 {sizing: gm: 'nan' is not a number}}

test sizing-30 {a missing limits file fails} -body {
    sizing_status --design --limits tests/cases/nokit_limits.toml
} -result {1 {sizing: limits: cannot read tests/cases/nokit_limits.toml}}

test sizing-31 {a limits file without the sndr row fails} -body {
    sizing_status --design --limits tests/cases/limits_no_sndr.toml
} -result {1 {sizing: limits: no row sndr in tests/cases/limits_no_sndr.toml}}

test sizing-32 {a garbled sndr min fails} -body {
    sizing_status --design --limits tests/cases/limits_garbled_min.toml
} -result {1 {sizing: limits: sndr min: '70dB' is not a number}}

cleanupTests
