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

# Exit code, standard output and standard error of a run
proc sizing_streams {args} {
    global root
    set errors [makeFile {} sizing_errors.txt]
    set here [pwd]
    cd $root
    try {
        set channel [open |[list tclsh [file join $root sizing sizing.tcl] {*}$args 2> $errors]]
        set output [read $channel]
        set code [catch {close $channel} message options]
        if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        cd $here
    }
    set channel [open $errors]
    set text [string trimright [read $channel]]
    close $channel
    removeFile sizing_errors.txt
    return [list $code $output $text]
}

# The script's procs in an interpreter of their own, so that parse and line
# run without a process and leave the globals of the tests alone
set script [interp create]
$script eval [list source [file join $root sizing sizing.tcl]]
set limits_file [file join $root signoff enamel.limits.toml]

# Result of parse, or the message it stops with
proc parsed {args} {
    global script limits_file
    if {[catch {$script eval [list parse [list --limits $limits_file {*}$args]]} result]} {
        return $result
    }
    return ok
}

# Columns of the row whose first column is key, in the table under a title
proc row {output title key} {
    set start [string first $title $output]
    if {$start < 0} {
        return ""
    }
    foreach line [lrange [split [string range $output $start end] \n] 2 end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[lindex $line 0] eq $key} {
            return $line
        }
    }
    return ""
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
    set output [sizing --design --gm 70e-6 --isr 10e-6 --flicker 10.1e-6]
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
    sizing_status --design --cs-max 0.5e-12 --flicker 10.1e-6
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

# ============================================================================
# Swing against a window that is not centred on VCM
# ============================================================================

# The nearer edge sets the room, 0.25 V in both windows
test budget-33 {window narrower above VCM, 0.2688 V per side in 0.25 V} -body {
    set swing [budget::swing 2.24 0.4 0.6 0.6 0.25 0.85]
    lmap name {used margin} {format %.4f [dict get $swing $name]}
} -result {1.0752 -0.0188}

test budget-34 {window narrower below VCM, the same room} -body {
    set swing [budget::swing 2.24 0.4 0.6 0.6 0.35 0.95]
    lmap name {used margin} {format %.4f [dict get $swing $name]}
} -result {1.0752 -0.0188}

test sizing-33 {the script reports the short side of a 0.25 V to 0.85 V window} -body {
    set output [sizing --design --window-high 0.85]
    lrange [row $output "integrator swing per side" 1] 5 6
} -result {108% -19}

# ============================================================================
# Power sums and Eq. 5 past the double range
# ============================================================================

test budget-35 {levels of 4000 dB add without overflow} -body {
    format %.2f [budget::power_sum {4000 4000}]
} -result 4003.01

test budget-36 {the larger level sets the sum in either order} -body {
    list [format %.2f [budget::power_sum {-4000 4000}]] [format %.2f [budget::power_sum {4000 -4000}]]
} -result {4000.00 4000.00}

test budget-37 {an empty power sum fails} -body {
    budget::power_sum {}
} -returnCodes error -result {power sum: no levels}

test budget-38 {a garbled level fails} -body {
    budget::power_sum {-90 abc}
} -returnCodes error -result {power sum: 'abc' is not a number}

test budget-39 {an infinite level fails} -body {
    budget::power_sum {-90 -Inf}
} -returnCodes error -result {power sum: '-Inf' is not a number}

# 10 log(0.5420) of budget-6
test budget-40 {K_int of Table 1 in dB} -body {
    budget::k_int_db 0.3e-3 5e-3 1e-12 4e-12 1
} -match decibel -result -2.661

# Cs / Cf = 0.25, so the exponent is 2 x 0.25 x 0.1 / (1e-9 x 1.25) - 1 =
# 4e7 - 1, which overflows exp(). In dB it is -160 + 1.938 + 173717788.4
# - 4.771 = 173717625.6.
test budget-41 {K_int in dB with an exponent of 4e7} -body {
    format %.0f [budget::k_int_db 1e-9 0.1 1e-12 4e-12 1]
} -result 173717626

# ============================================================================
# Quantisation against M and the largest paper term
# ============================================================================

# 85.1 dB at M = 128, 50 log 2 = 15.05 dB an octave
test sizing-34 {quantisation one octave under and over quant-m} -body {
    set output [sizing --design]
    list [lindex [row $output "Run 2: this design" 64] 2] [lindex [row $output "Run 2: this design" 256] 2]
} -result {70.0 100.2}

test sizing-35 {the largest paper term in each octave of M} -body {
    set output [sizing --paper]
    lmap m {16 32 64 128 256 512 1024 2048 4096 8192} {
        lindex [row $output "Run 1: Table 1" $m] end
    }
} -result {quantisation quantisation quantisation thermal thermal thermal thermal thermal thermal settling}

# ============================================================================
# Stretch row
# ============================================================================

test sizing-36 {the stretch row with margin asks for 80 + 8 dB} -body {
    figure [sizing --design] "stretch with margin"
} -result {no Cs1 up to 4.00 pF reaches 88.0 dB}

# 81 dB with a 1 dB margin, where 79 dB would take a smaller Cs1
test sizing-37 {a 1 dB margin puts the stretch row at 81 dB} -body {
    set output [sizing --design --margin 1 --flicker 10.1e-6]
    list [figure $output "stretch with margin"] [figure $output "stretch without margin"]
} -result {{2.720 pF, OTA 1 tail 189.4 uA, MIM 20420 um2} {1.600 pF, OTA 1 tail 111.4 uA, MIM 12012 um2}}

# ============================================================================
# Eq. 5 at 1 pF, the capacitor of review finding R9
# ============================================================================

# Per half with Vh = 0.6 V and Cs / Cf = a1 = 0.4, then four times the
# power. Once, the same with the whole 1.2 V swing. The signal is 0.045 V2.
proc eq5_by_hand {gm isr swing copies} {
    set exponent [expr {2 * $swing * 0.4 * $gm / ($isr * 1.4) - 1}]
    set k [expr {pow($isr / $gm, 2) * 1.4 * 1.4 * exp($exponent) / 3}]
    set noise [expr {$copies * $k / 128 * exp(-$gm / (2 * 20e3 * 128 * 1e-12))}]
    return [expr {10 * log10(0.045 / $noise)}]
}

test sizing-38 {88 uS and 16 uA at 1 pF, read per half} -body {
    lindex [row [sizing --design] "capacitor of review finding R9" 88.0] 2
} -match decibel -result [eq5_by_hand 88e-6 16e-6 0.6 4]

test sizing-39 {62 uS and 8 uA at 1 pF, read once on the whole swing} -body {
    lindex [row [sizing --design] "capacitor of review finding R9" 62.0] 3
} -match decibel -result [eq5_by_hand 62e-6 8e-6 1.2 1]

# ============================================================================
# Eq. 5 with the Miller OTA read as one pole
# ============================================================================

# beta gm1 Cs1 / Cc = 0.597 x 108 uS x 0.8 pF / 1.68 pF = 30.70 uS, and the
# slew current scaled alike, 16 uA x 30.70 / 108 = 4.55 uA
test sizing-70 {the OTA figures of the R9 table just past their ranges fail} -body {
    lmap past {
        {--pair-gm 0.999e-7}
        {--pair-gm 0.1001}
        {--tail 0.999e-9}
        {--tail 0.1001}
        {--cc 0.999e-15}
        {--cc 1.0001e-10}
        {--beta 1.0001}
    } {
        lindex [sizing_status --design {*}$past] 1
    }
} -result {{sizing: pair-gm: 9.99e-8 S must be at least 1e-7} {sizing: pair-gm: 0.1001 S must be at most 0.1} {sizing: tail: 9.99e-10 A must be at least 1e-9} {sizing: tail: 0.1001 A must be at most 0.1} {sizing: cc: 9.99e-16 F must be at least 1e-15} {sizing: cc: 1.0001e-10 F must be at most 100e-12} {sizing: beta: 1.0001 must be at most 1}}

test sizing-67 {Miller row of the R9 table by hand} -body {
    set found [row [sizing --design] "review finding R9)" 30.7]
    list [lindex $found 0] [lindex $found 1]
} -result {30.7 4.5}

test sizing-68 {a beta over 1 fails} -body {
    sizing_status --design --beta 1.2
} -result {1 {sizing: beta: 1.2 must be at most 1}}

test sizing-69 {a Cc of 0 fails} -body {
    sizing_status --design --cc 0
} -result {1 {sizing: cc: 0.0 must be above 0}}

# ============================================================================
# Searches of the OTA figures at their ends
# ============================================================================

# At f0 = 100 Hz and M = 16 the settling term clears the allowance even at
# the low end of both searches
test sizing-40 {least gm and least I_SR under their search ranges} -body {
    set output [sizing --design --f0 100 --fs 3200 --quant-snr 200 --margin 0]
    list [figure $output "least gm"] [figure $output "least I_SR at gm = 88 uS"]
} -result {{1.0 uS or less at I_SR = 16.0 uA} {0.001 uA or less}}

# At f0 = 10 MHz and M = 16 with a slew current of 0.1 A, gm = 50 mS clears
# the target but 10 mS does not clear the allowance
test sizing-41 {least gm over its search range} -body {
    set output [sizing --design --f0 10e6 --fs 3.2e8 --quant-snr 200 --jitter 1e-15 \
        --gm 0.05 --isr 0.1 --margin 5]
    list [figure $output "least gm"] [figure $output "gm / (2 pi Cs1) at that gm"]
} -result {{none from 1.0 to 10000.0 uS at I_SR = 100000.0 uA} {}}

# ============================================================================
# Runs
# ============================================================================

test sizing-42 {both run flags run both, in either order} -body {
    set both [sizing]
    list [expr {[sizing --paper --design] eq $both}] [expr {[sizing --design --paper] eq $both}] \
        [string match "*Run 1:*Run 2:*" $both]
} -result {1 1 1}

test sizing-43 {one flag runs one} -body {
    list [string match "*Run 2:*" [sizing --paper]] [string match "*Run 1:*" [sizing --design]]
} -result {0 0}

# ============================================================================
# Bad inputs, refused before anything is printed
# ============================================================================

test sizing-44 {a negative jitter is refused as such} -body {
    sizing_streams --design --jitter -50e-12
} -result {1 {} {sizing: jitter: -5e-11 must be above 0}}

test sizing-45 {a unit of 1e-300 F is refused at once} -body {
    sizing_streams --unit 1e-300
} -result {1 {} {sizing: unit: 1e-300 F must be at least 1e-15}}

test sizing-46 {a Cs1 bound of 1e300 F is refused at once} -body {
    sizing_streams --cs-max 1e300
} -result {1 {} {sizing: cs-max: 1e+300 F must be at most 100e-12}}

test sizing-47 {a quant-m of 1e-300 is refused} -body {
    sizing_streams --quant-m 1e-300
} -result {1 {} {sizing: quant-m: 1e-300 must be at least 16}}

test sizing-48 {a window top under VCM prints nothing} -body {
    sizing_streams --window-high 0.5
} -result {1 {} {sizing: window-high: 0.5 V must be above vcm}}

test sizing-49 {a Cs1 that no capacitor reaches prints nothing} -body {
    sizing_streams --flicker 80e-6
} -result {1 {} {sizing: no Cs1 up to 4.00 pF reaches 78.0 dB at M = 128; the best is 68.15 dB at 0.960 pF}}

test sizing-50 {an unknown option prints nothing} -body {
    sizing_streams --paper --nokit 1
} -result {1 {} {sizing: unknown argument '--nokit'}}

# ============================================================================
# Window against VCM
# ============================================================================

test sizing-51 {window-high equal to vcm fails} -body {
    parsed --window-high 0.6
} -result {window-high: 0.6 V must be above vcm}

test sizing-52 {window-high just above vcm passes} -body {
    parsed --window-high 0.601
} -result ok

test sizing-53 {window-low equal to vcm fails} -body {
    parsed --window-low 0.6
} -result {window-low: 0.6 V must be under vcm}

test sizing-54 {window-low just under vcm passes} -body {
    parsed --window-low 0.599
} -result ok

test sizing-55 {a window-low of 0 passes and is reported} -body {
    lrange [row [sizing --design --window-low 0] "integrator swing per side" 1] 5 6
} -result {77% 81}

# ============================================================================
# Input ranges
# ============================================================================

# Edges that can pass on their own or with the named companions. vrefn and
# vcm cannot reach 1.2 V, which must stay above them.
set edges {
    {--vrefp 1.2}
    {--window-low 0}
    {--window-high 1.2}
    {--f0 100 --fs 25600}
    {--f0 10e6 --fs 2.56e9}
    {--temperature 200}
    {--jitter 1e-15}
    {--jitter 1e-9}
    {--quant-snr 0}
    {--quant-snr 200}
    {--quant-m 16}
    {--quant-m 8192}
    {--flicker 1e-9}
    {--flicker 1e-2}
    {--gm 1e-7}
    {--gm 0.1}
    {--isr 1e-9}
    {--isr 0.1}
    {--gm-over-id 1}
    {--gm-over-id 40}
    {--u1-peak 100}
    {--u2-peak 100}
    {--unit 1e-15}
    {--unit 10e-12 --cs-max 20e-12}
    {--unit-area 0.1}
    {--unit-area 1e5}
    {--margin 0}
    {--margin 40}
    {--cs-max 1e-15 --unit 1e-15 --a1 1}
    {--cs-max 100e-12}
    {--fs 640e3}
    {--fs 327.68e6}
    {--unit 1e-15 --cs-max 10e-12}
}

test sizing-56 {every input at the ends of its range passes} -body {
    lmap edge $edges {
        set result [parsed {*}$edge]
        if {$result eq "ok"} continue
        list $edge $result
    }
} -result {}

test sizing-57 {every input just past its range fails} -body {
    lmap past {
        {--vrefp 1.2001}
        {--vrefn 1.2001}
        {--vcm 1.2001}
        {--window-low 1.2001}
        {--window-high 1.2001}
        {--f0 99.99}
        {--f0 10.001e6}
        {--temperature 200.01}
        {--jitter 0.999e-15}
        {--jitter 1.001e-9}
        {--quant-snr -0.01}
        {--quant-snr 200.01}
        {--quant-m 15.99}
        {--quant-m 8192.01}
        {--flicker 0.999e-9}
        {--flicker 1.001e-2}
        {--gm 0.999e-7}
        {--gm 0.1001}
        {--isr 0.999e-9}
        {--isr 0.1001}
        {--gm-over-id 0.999}
        {--gm-over-id 40.01}
        {--u1-peak 100.01}
        {--u2-peak 100.01}
        {--unit 0.999e-15}
        {--unit 10.01e-12}
        {--unit-area 0.0999}
        {--unit-area 100001}
        {--margin 40.01}
        {--cs-max 0.999e-15}
        {--cs-max 100.01e-12}
        {--fs 639600}
        {--fs 327680400}
        {--unit 1e-15 --cs-max 10.001e-12}
    } {parsed {*}$past}
} -result {{vrefp: 1.2001 V must be at most 1.2} {vrefn: 1.2001 V must be at most 1.2} {vcm: 1.2001 V must be at most 1.2} {window-low: 1.2001 V must be at most 1.2} {window-high: 1.2001 V must be at most 1.2} {f0: 99.99 Hz must be at least 100} {f0: 10001000.0 Hz must be at most 10e6} {temperature: 200.01 C must be at most 200} {jitter: 9.99e-16 s must be at least 1e-15} {jitter: 1.001e-9 s must be at most 1e-9} {quant-snr: -0.01 dB must be at least 0} {quant-snr: 200.01 dB must be at most 200} {quant-m: 15.99 must be at least 16} {quant-m: 8192.01 must be at most 8192} {flicker: 9.99e-10 V must be at least 1e-9} {flicker: 0.01001 V must be at most 1e-2} {gm: 9.99e-8 S must be at least 1e-7} {gm: 0.1001 S must be at most 0.1} {isr: 9.99e-10 A must be at least 1e-9} {isr: 0.1001 A must be at most 0.1} {gm-over-id: 0.999 /V must be at least 1} {gm-over-id: 40.01 /V must be at most 40} {u1-peak: 100.01 must be at most 100} {u2-peak: 100.01 must be at most 100} {unit: 9.99e-16 F must be at least 1e-15} {unit: 1.001e-11 F must be at most 10e-12} {unit-area: 0.0999 um2 must be at least 0.1} {unit-area: 100001.0 um2 must be at most 1e5} {margin: 40.01 dB must be at most 40} {cs-max: 9.99e-16 F must be at least 1e-15} {cs-max: 1.0001e-10 F must be at most 100e-12} {fs / (2 f0): 15.99 must be at least 16} {fs / (2 f0): 8192.01 must be at most 8192} {cs-max: 1.0001e-11 F is 10001 units of 1e-15 F, more than the 10000 searched}}

test budget-42 {a garbled range end fails at either end} -body {
    list [catch {budget::within gm 1e-5 abc 0.1 S} low] $low \
        [catch {budget::within gm 1e-5 1e-7 abc S} high] $high
} -result {1 {gm low end: 'abc' is not a number} 1 {gm high end: 'abc' is not a number}}

test budget-43 {a garbled value fails} -body {
    budget::within gm 1e-5x 1e-7 0.1 S
} -returnCodes error -result {gm: '1e-5x' is not a number}

# ============================================================================
# Finite figures
# ============================================================================

# Parse refuses more units than this first, so only a direct call reaches
# the count in the loop
test sizing-58 {the Cs1 candidates stop at 10000 units} -body {
    llength [$script eval {cs_candidates {unit 1e-15 cs-max 1e-10 a1 1}}]
} -result 10000

test sizing-59 {a finite figure is printed} -body {
    $script eval {
        budget::hold
        line "%-10s %.1f" total 78.5
        set budget::held
    }
} -cleanup {
    $script eval {set budget::holding 0}
} -result "total      78.5\n"

test sizing-60 {an infinite figure fails} -body {
    $script eval {line "%-10s %.1f" total -Inf}
} -returnCodes error -result {figure -Inf is not finite in 'total      -inf'}

# ============================================================================
# Rows of the limits file
# ============================================================================

test sizing-61 {an sndr min with a unit after a space fails} -body {
    sizing_status --design --limits tests/cases/limits_unit_min.toml
} -result {1 {sizing: limits: sndr min: '70 dB' is not a number}}

test sizing-62 {a commented-out sndr min is not taken from a later table} -body {
    sizing_status --design --limits tests/cases/limits_commented_table.toml
} -result {1 {sizing: limits: row sndr has no min}}

test sizing-63 {nor from a later array of tables} -body {
    sizing_status --design --limits tests/cases/limits_commented_array.toml
} -result {1 {sizing: limits: row sndr has no min}}

test sizing-64 {an sndr row with two mins fails} -body {
    sizing_status --design --limits tests/cases/limits_two_mins.toml
} -result {1 {sizing: limits: row sndr has more than one min}}

test sizing-65 {two sndr rows fail} -body {
    sizing_status --design --limits tests/cases/limits_two_rows.toml
} -result {1 {sizing: limits: row sndr appears 2 times in tests/cases/limits_two_rows.toml}}

test sizing-66 {the paper run alone reads no limits file} -body {
    lindex [sizing_status --paper --limits tests/cases/nokit_limits.toml] 0
} -result 0

interp delete $script

cleanupTests
