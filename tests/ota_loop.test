# ----------------------------------------------------------------------------
# ota_loop.test : loop-gain bench of the OTA on stand-ins
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins [file join $cases ota]
set hand_script [file join $standins hand_loop.py]
set arrays {
    mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
    mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
}

# ============================================================================
# Helpers
# ============================================================================

proc standin {name} {
    global standins
    file join $standins $name.spice
}

# Include lines for the OTA, CMFB and array stand-ins, with the named
# files in place of the OTA or the CMFB
proc cell_lines {{ota ota} {cmfb cmfb}} {
    global arrays
    lmap name [list $ota $cmfb {*}$arrays] {string cat ".include " [standin $name]}
}

# Writes DECK to PATH without its noise section, from the rule above its
# title to .endc
proc without_noise {deck path} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set title [lsearch -exact $lines "* Noise of the first network's OTA"]
    set end [lsearch -exact $lines .endc]
    if {$title < 1 || $end < $title} {error "ota_loop.test: no noise section in $deck"}
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines [expr {$title - 1}] [expr {$end - 1}]] \n]
    close $channel
}

# The noise groups name devices of the real OTA, which the stand-ins lack,
# so their runs leave the noise section out
proc bench_run {folder lines} {
    global bench
    set deck [file join $folder ota_loop_no_noise.sp]
    without_noise $bench $deck
    standin_run $folder $deck ota_loop $lines
}

proc bench_figures {folder lines} {
    run_figures ota_loop.test [bench_run $folder $lines]
}

# numpy is kept to one thread, as ngspice is
proc hand {args} {
    global hand_script
    printed_figures ota_loop.test [exec env OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
        python3 $hand_script {*}$args]
}

# Names of the wanted figures that miss by more than their tolerance
proc misses {got wanted tolerances} {
    set wrong {}
    dict for {name tolerance} $tolerances {
        if {![dict exists $got $name]} {
            lappend wrong "$name missing"
            continue
        }
        lassign $tolerance kind amount
        set value [dict get $got $name]
        set want [dict get $wanted $name]
        set error [expr {$kind eq "relative" ? abs($value / $want - 1) : abs($value - $want)}]
        if {$error > $amount} {lappend wrong "$name = $value, not $want"}
    }
    return $wrong
}

# One tolerance for a figure in each network, @ marking the prefix
proc networks {figure tolerance {prefixes {"" ph1_ int2_}}} {
    set tolerances {}
    foreach prefix $prefixes {
        dict set tolerances [string map [list @ $prefix] $figure] $tolerance
    }
    return $tolerances
}

# Loop shapes: gm r0 c0 rt lt ct rp cp, no tank where rt is 1 mOhm
proc shape_lines {values} {
    set lines [cell_lines loop_shapes]
    foreach name {gm r0 c0 rt lt ct rp cp} value $values {
        lappend lines ".param shape_$name = $value"
    }
    return $lines
}

set folder [makeDirectory ota_loop]
set tree [makeDirectory ota_loop_tree]
set bench [file join $tree build bench ota_loop.sp]

# ============================================================================
# Deck from the schematic
# ============================================================================

set netlisted [netlist_bench $tree ota_loop]

# Every X line of the deck, continuations joined, by the cell it places
test ota_loop-1 {the bench netlists to a deck that places the cells and holds none} -body {
    set channel [open $bench]
    set text [regsub -all {\n\+} [read $channel] { }]
    close $channel
    set placed {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {dict incr placed [lindex $line end]}
    }
    list [lindex $netlisted 0] [regexp -line -nocase {^\.subckt} $text] \
        [lsort -stride 2 [dict get $placed]]
} -result [list 0 0 [list cmfb 3 \
    mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2 2 \
    mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25 2 ota 3]]

# ============================================================================
# Macromodel against its exact transfer function
# ============================================================================

set got {}
set wanted [hand standin]

test ota_loop-2 {feedback factor and DC gain of the first network to 0.1 dB} -body {
    set got [bench_figures $folder [cell_lines]]
    misses $got $wanted {feedback_factor {relative 1e-4} dc_gain_db {absolute 0.1}}
} -result {}

test ota_loop-3 {unity-gain frequency within 2 % and phase margin within 0.5 deg} -body {
    misses $got $wanted {ugf_mhz {relative 0.02} pm_deg {absolute 0.5}}
} -result {}

test ota_loop-4 {hand values are near the real OTA's targets} -body {
    list [format %.2f [dict get $wanted dc_gain_db]] [format %.2f [dict get $wanted ugf_mhz]] \
        [format %.1f [dict get $wanted pm_deg]] [format %.4f [dict get $wanted feedback_factor]]
} -result {59.76 20.17 58.8 0.6864}

# R2 has square and cube terms, so the sides held 0.6 V apart lose 3.5 dB
# and those held 0.7 V apart 4.5 dB, and a swap of the two shows
test ota_loop-5 {gain with the outputs held 0.6 and 0.7 V apart, unequal} -body {
    list [misses $got $wanted {swing_gain_db {absolute 0.1} edge_gain_db {absolute 0.1}}] \
        [expr {[dict get $got swing_gain_db] - [dict get $got edge_gain_db] > 0.5}]
} -result {{} 1}

# The stand-in's CMC is neutral 20 mV above IBIAS, and the bench holds CMC
# at IBIAS plus the output common mode less VCM, so the outputs settle
# 18.9 mV above VCM
test ota_loop-6 {supply current, VCMI and output common mode of the first network} -body {
    misses $got $wanted {idd_ua {relative 1e-4} vcmi_v {absolute 1e-4} out_cm_v {absolute 1e-4}}
} -result {}

test ota_loop-7 {feedback factor and DC gain of the phase 1 and second-integrator networks} -body {
    misses $got $wanted [dict merge \
        [networks @feedback_factor {relative 1e-4} {ph1_ int2_}] \
        [networks @dc_gain_db {absolute 0.1} {ph1_ int2_}]]
} -result {}

test ota_loop-8 {unity-gain frequency and phase margin of the phase 1 and second-integrator networks} -body {
    misses $got $wanted [dict merge \
        [networks @ugf_mhz {relative 0.02} {ph1_ int2_}] \
        [networks @pm_deg {absolute 0.5} {ph1_ int2_}]]
} -result {}

test ota_loop-9 {every figure of the bench is printed, and no other} -body {
    lsort [dict keys $got]
} -result [lsort {
    idd_ua vcmi_v out_cm_v
    feedback_factor dc_gain_db ugf_mhz pm_deg
    ph1_feedback_factor ph1_dc_gain_db ph1_ugf_mhz ph1_pm_deg
    int2_feedback_factor int2_dc_gain_db int2_ugf_mhz int2_pm_deg
    cm_sign cm_gain_db cm_ugf_mhz cm_pm_deg
    cm_ph1_sign cm_ph1_gain_db cm_ph1_ugf_mhz cm_ph1_pm_deg
    cm_int2_sign cm_int2_gain_db cm_int2_ugf_mhz cm_int2_pm_deg
    swing_gain_db edge_gain_db
}]

# ============================================================================
# Second simulation, loop broken by L and C
# ============================================================================

test ota_loop-10 {an L/C break agrees with the probe within 2 deg and 1 dB} -body {
    lassign [standin_run $folder [file join $standins lc_break.sp] lc_break [cell_lines]] code output
    set broken [printed_figures ota_loop.test $output]
    list $code [expr {abs([dict get $broken lc_pm_deg] - [dict get $got pm_deg]) <= 2}] \
        [expr {abs([dict get $broken lc_dc_gain_db] - [dict get $got dc_gain_db]) <= 1}]
} -result {0 1 1}

# ============================================================================
# Common-mode loop
# ============================================================================

# The CMFB now sits outside the OTA and the probe at CMC, so the whole
# common-mode loop runs through the break
test ota_loop-11 {common-mode sign, unity-gain frequency and margin of each network} -body {
    list [dict get $got cm_sign] [dict get $got cm_ph1_sign] [dict get $got cm_int2_sign] \
        [misses $got $wanted [dict merge \
            [networks cm_@ugf_mhz {relative 0.02}] [networks cm_@pm_deg {absolute 0.5}]]]
} -result {1 1 1 {}}

# The 10 kHz point is found by its index in the sweep. Stepping up while
# f < 1e4 read the next point, 11.22 kHz, because ngspice stores the 61st
# point of a 20-a-decade sweep from 10 Hz a hair below 1e4, and the stand-in
# CMFB's pole at 10 kHz made that 0.53 dB less. The second element shows
# that the gains do not match the hand values at 11.22 kHz.
test ota_loop-12 {the common-mode gain is read at 10 kHz, not at the next point} -body {
    set tolerances [networks cm_@gain_db {absolute 0.1}]
    set later [hand common [expr {10 ** (1 + 61 / 20.0)}]]
    list [misses $got $wanted $tolerances] [expr {[misses $got $later $tolerances] eq {}}]
} -result {{} 0}

test ota_loop-13 {a negative common-mode loop prints +1, a positive one -1 and no margin} -body {
    set positive [bench_figures $folder [cell_lines ota cm_positive]]
    list [dict get $positive cm_sign] [dict get $positive cm_ph1_sign] \
        [dict get $positive cm_int2_sign] \
        [dict exists $positive cm_pm_deg] [dict exists $positive cm_ph1_pm_deg] \
        [dict exists $positive cm_int2_pm_deg] \
        [misses $positive $wanted {cm_ugf_mhz {relative 0.02} dc_gain_db {absolute 0.1}
            pm_deg {absolute 0.5}}]
} -result {-1 -1 -1 0 0 0 {}}

# ============================================================================
# Decisions of the deck
# ============================================================================

# Single pole: 0.110 pF crosses at 993 MHz, inside the last step of the
# sweep, and 0.105 pF at 1040 MHz, past its 1 GHz end
test ota_loop-14 {a crossing inside the sweep is read, one past its end is not} -body {
    set inside [list 1e-3 1e6 0.110e-12 1e-3 159e-9 15.9e-12 1 0]
    set outside [list 1e-3 1e6 0.105e-12 1e-3 159e-9 15.9e-12 1 0]
    set read [bench_figures $folder [shape_lines $inside]]
    set unread [bench_figures $folder [shape_lines $outside]]
    list [misses $read [hand shape {*}$inside] {ugf_mhz {relative 0.02} pm_deg {absolute 0.5}}] \
        [dict exists $unread ugf_mhz] [dict exists $unread pm_deg] [dict exists $unread dc_gain_db]
} -result {{} 0 0 1}

# A tank lifts the loop above 0 dB again near 150 MHz. Without the extra
# pole the first crossing has the smaller margin (90 against 109 deg), with
# it the larger (83 against 49 deg).
test ota_loop-15 {of two crossings the first is read, its margin the smaller} -body {
    set values [list 1e-3 1e6 11.4e-12 4000 2.122e-6 1.1937e-12 1 0]
    set read [bench_figures $folder [shape_lines $values]]
    list [misses $read [hand shape {*}$values] {ugf_mhz {relative 0.02} pm_deg {absolute 0.5}}] \
        [format %.0f [dict get $read pm_deg]]
} -result {{} 90}

test ota_loop-16 {of two crossings the first is read, its margin the larger} -body {
    set values [list 1e-3 1e6 11.4e-12 8000 4.2441e-6 0.59683e-12 1000 2.6526e-12]
    set read [bench_figures $folder [shape_lines $values]]
    list [misses $read [hand shape {*}$values] {ugf_mhz {relative 0.02} pm_deg {absolute 0.5}}] \
        [format %.0f [dict get $read pm_deg]]
} -result {{} 83}

test ota_loop-17 {a differential loop of positive sign prints no phase margin} -body {
    set values [list -1e-3 1e6 0.73e-12 1e-3 159e-9 15.9e-12 1 0]
    set read [bench_figures $folder [shape_lines $values]]
    list [dict exists $read ugf_mhz] [dict exists $read pm_deg] \
        [dict exists [bench_figures $folder [shape_lines [lreplace $values 0 0 1e-3]]] pm_deg]
} -result {1 0 1}

# ============================================================================
# Missing or broken cell
# ============================================================================

test ota_loop-18 {each cell missing in turn stops the bench before any figure} -body {
    set lines [cell_lines]
    lmap line $lines {
        lassign [bench_run $folder [lsearch -all -inline -exact -not $lines $line]] code output
        set cell [file rootname [file tail [lindex $line 1]]]
        list $code [dict size [printed_figures ota_loop.test $output]] [regexp "unknown subckt:.* $cell\\M" $output]
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test ota_loop-19 {a cell one port short stops the bench before any figure} -body {
    lassign [bench_run $folder [cell_lines short_ports]] code output
    list $code [dict size [printed_figures ota_loop.test $output]]
} -result {1 0}

# ============================================================================
# Noise section
# ============================================================================

# A missing contribution must stop its group with an ngspice error, which
# voids a sign-off run, and never print a default. The stand-ins still give
# an input-referred total.
test ota_loop-20 {on stand-ins the noise groups fail loudly and only the total prints} -body {
    lassign [standin_run $folder $bench ota_loop [cell_lines]] code output
    list [regexp -line {^Error: RHS "onoise_total\.m\.xota1\.xpair\.xa\.\S+" invalid$} $output] \
        [lsearch -all -inline -glob [dict keys [printed_figures ota_loop.test $output]] noise_*]
} -result {1 noise_uv}

removeDirectory ota_loop_tree
removeDirectory ota_loop
cleanupTests
