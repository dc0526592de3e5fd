# ----------------------------------------------------------------------------
# ota_settle.test : settling bench of the first integrator on stand-ins
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins [file join $cases settle]
set cells {
    probe_pair
    probe_pfet
    cmfb
    mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
    mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
    tgate_wn12_wp12_l0p35_f3
    tgate_wn112_wp112_l0p35_f14
    tgate_wn128_wp128_l0p35_f16
}

# ============================================================================
# Helpers
# ============================================================================

proc standin {name} {
    global standins
    file join $standins $name.spice
}

# Include lines for every stand-in, with the named file as the OTA
proc cell_lines {{ota ota}} {
    global cells
    lmap name [list $ota {*}$cells] {string cat ".include " [standin $name]}
}

# OTA stand-in of transconductance gm whose output current is limited
# to imax
proc ota_lines {gm imax {ota ota}} {
    concat [cell_lines $ota] [list ".param settle_gm = $gm" ".param settle_imax = $imax"]
}

proc bench_run {folder lines} {
    global bench
    standin_run $folder $bench ota_settle $lines
}

proc bench_figures {folder lines} {
    run_figures ota_settle.test [bench_run $folder $lines]
}

# Names of the wanted figures that miss by more than their tolerance, a
# relative share, an absolute amount or both added
proc misses {got wanted tolerances} {
    set wrong {}
    dict for {name tolerance} $tolerances {
        if {![dict exists $got $name]} {
            lappend wrong "$name missing"
            continue
        }
        lassign $tolerance share amount
        set value [dict get $got $name]
        set want [dict get $wanted $name]
        if {abs($value - $want) > $share * abs($want) + $amount} {
            lappend wrong "$name = $value, not [format %.6g $want]"
        }
    }
    return $wrong
}

# ============================================================================
# Hand figures
# ============================================================================

# Phase 2, per side. The summing node holds Cs + Cin to ground and Cf to
# the output, so beta = Cf / (Cf + Cs + Cin) = 2000 / 2900 = 0.6897. The
# output sees its load (150 fF in the stand-in, 50 fF of wire in the bench)
# beside Cf in series with Cs + Cin: C_total = 200 + 2000 x 900 / 2900 =
# 820.7 fF. OUTP takes gm (INP - INN) and INP - INN = -beta (OUTP - OUTN),
# so each side sees 2 gm: tau = C_total / (2 beta gm + 1 / 1 GOhm), 9.917
# ns at 60 uS. A limited current slews the difference at 2 imax / C_total,
# 12.18 V/us at 5 uA.
#
# Each bottom plate moves 0.45 V (vcm + 0.15 to vrefn), so the step is
# 2 x 0.45 x Cs / Cf = 0.36 V. That charge first kicks the output the other
# way by 2 beta Cs 0.45 / C_total = 0.605 V, so the output starts 0.965 V
# from its end and needs tau ln(0.965 / 0.36) = 9.8 ns more than tau ln 1000
# to reach 0.1 %, and the error at 93 ns has the sign of the kick. The
# switches close at 0.7 V of the 0.2 ns edge, 0.117 ns into the phase.
set unit     80e-15
set sample   [expr {10 * $unit}]
set feedback [expr {25 * $unit}]
set input    100e-15
set load     [expr {150e-15 + 50e-15}]
set leak     1e9
set swing    0.45
set closing  [expr {0.2e-9 * 0.7 / 1.2}]
set phase    93e-9

proc hand {gm imax} {
    global sample feedback input load leak swing closing phase
    set beta  [expr {$feedback / ($feedback + $sample + $input)}]
    set total [expr {$load + $feedback * (1 - $beta)}]
    set tau   [expr {$total / (2 * $beta * $gm + 1 / $leak)}]
    set step  [expr {2 * $swing * $sample / $feedback}]
    set start [expr {$step + 2 * $beta * $sample * $swing / $total}]
    dict create \
        tau_down_ns         [expr {$tau * 1e9}] \
        tau_up_ns           [expr {$tau * 1e9}] \
        step_down_v         [expr {-$step}] \
        step_up_v           $step \
        settle_down_ns      [expr {($closing + $tau * log($start / ($step * 1e-3))) * 1e9}] \
        settle_fine_down_ns [expr {($closing + $tau * log($start / ($step * 1e-4))) * 1e9}] \
        error_down_uv       [expr {$start * exp(-($phase - $closing) / $tau) * 1e6}] \
        slew_down_vus       [expr {2 * $imax / $total / 1e6}]
}

set folder [makeDirectory ota_settle]
set tree [makeDirectory ota_settle_tree]
set bench [file join $tree build bench ota_settle.sp]

# ============================================================================
# Deck from the schematic
# ============================================================================

set netlisted [netlist_bench $tree ota_settle]

# Every X line of the deck, continuations joined, by the cell it places
test ota_settle-1 {the bench netlists to a deck that places the cells and holds none} -body {
    set channel [open $bench]
    set text [regsub -all {\n\+} [read $channel] { }]
    close $channel
    set placed {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {dict incr placed [lindex $line end]}
    }
    list [lindex $netlisted 0] [regexp -line -nocase {^\.subckt} $text] \
        [lsort -stride 2 [dict get $placed]]
} -result [list 0 0 [list cmfb 1 \
    mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2 1 \
    mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25 1 ota 1 \
    tgate_wn112_wp112_l0p35_f14 8 tgate_wn128_wp128_l0p35_f16 2 \
    tgate_wn12_wp12_l0p35_f3 7]]

# ============================================================================
# Single pole
# ============================================================================

set linear {}
set wanted [hand 60e-6 1]

test ota_settle-2 {the operating point reads the probe pfet and VCMI} -body {
    set linear [bench_figures $folder [ota_lines 60u 1]]
    list [dict get $linear gm1_us] [dict get $linear vcmi_v]
} -result {60 0.3}

test ota_settle-3 {tau of both steps within 5 % of C_total / (2 beta gm)} -body {
    misses $linear $wanted {tau_down_ns {0.05 0} tau_up_ns {0.05 0}}
} -result {}

test ota_settle-4 {settling to 0.1 % within 5 % and the switch edge, kick included} -body {
    misses $linear $wanted {settle_down_ns {0.05 0.2} settle_fine_down_ns {0.05 0.2}}
} -result {}

test ota_settle-5 {error at the end of a 93 ns phase within 10 %, of the kick's sign} -body {
    misses $linear $wanted {error_down_uv {0.10 0}}
} -result {}

# The inputs step up and the DAC down in the third clock, which integrates
# the output down, and the other way in the fourth
test ota_settle-6 {the down step is negative and the up step positive, both 0.36 V} -body {
    misses $linear $wanted {step_down_v {1e-3 0} step_up_v {1e-3 0}}
} -result {}

test ota_settle-7 {every figure of the bench is printed, and no other} -body {
    lsort [dict keys $linear]
} -result [lsort {
    gm1_us vcmi_v
    step_down_v slew_down_vus settle_down_ns settle_fine_down_ns tau_down_ns
    error_down_uv error_down_pct
    step_up_v slew_up_vus settle_up_ns settle_fine_up_ns tau_up_ns
    error_up_uv error_up_pct
    reset_residual_neg_mv reset_left_neg_mv reset_least_neg_ns
    reset_residual_zero_mv reset_left_zero_mv reset_least_zero_ns
    reset_residual_pos_mv reset_left_pos_mv reset_least_pos_ns
    reset_vcmi_peak_v release_out_cm_low_v
}]

# ============================================================================
# Slewing
# ============================================================================

# At 1 mS and 5 uA the current stays within 1e-8 of its limit down to 80 %
# of the step, where INP - INN is still beta x 72 mV = 50 mV
test ota_settle-8 {a limited current slews at 2 imax / C_total within 5 %} -body {
    set slewing [bench_figures $folder [ota_lines 1m 5u]]
    misses $slewing [hand 1e-3 5e-6] {slew_down_vus {0.05 0}}
} -result {}

# ============================================================================
# Decisions of the deck
# ============================================================================

# At 0.6 uS tau is 0.99 us, so the output is nowhere near its end when the
# long phase closes. The result names what was printed in place of a
# missing figure or a failed run.
test ota_settle-9 {an OTA that never settles prints no finite settle_fine_down_ns} -body {
    lassign [bench_run $folder [ota_lines 0.6u 1]] code output
    set found [printed $output]
    if {$code} {
        return failed
    }
    if {![dict exists $found settle_fine_down_ns]
        || ![finite [dict get $found settle_fine_down_ns]]} {
        return missing
    }
    lmap name {settle_fine_down_ns settle_down_ns tau_down_ns step_down_v} {
        string cat "$name = " [dict get $found $name]
    }
} -match regexp -result {^(failed|missing)$}

test ota_settle-10 {an OTA placing an undefined subcircuit stops the bench before any figure} -body {
    lassign [bench_run $folder [ota_lines 60u 1 ota_garbled]] code output
    list $code [dict size [printed $output]] [regexp {unknown subckt:.* transconductor} $output]
} -result {1 0 1}

removeDirectory ota_settle_tree
removeDirectory ota_settle
cleanupTests
