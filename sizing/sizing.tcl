# ----------------------------------------------------------------------------
# sizing.tcl : noise budget against OSR, capacitor and OTA picks
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here budget.tcl]

# ============================================================================
# Inputs
# ============================================================================

# Values of Table 1 of the comparison paper. The paper gives no temperature,
# so 300 K is assumed.
set paper {
    bits     1
    order    2
    vpp      1.0
    f0       25e3
    jitter   50e-12
    gm       5e-3
    cs       1e-12
    cf       4e-12
    isr      0.3e-3
    kelvin   300.0
}

# Design inputs. Peaks and quantisation SNR come from the loop model (make
# model), the OTA noise from ota_loop's .noise run at ss_hot, the pair's gm
# from ota_settle at ss_hot, Cc and beta from the extracted Miller array and
# ota_loop at ss_hot; gm and slew current of the budget are first estimates until the
# OTA benches give their own.
set defaults {
    limits       signoff/enamel.limits.toml
    vrefp        0.9
    vrefn        0.3
    vcm          0.6
    f0           20e3
    fs           5.12e6
    temperature  85
    jitter       50e-12
    quant-snr    85.1
    quant-m      128
    flicker      11.8e-6
    gm           88e-6
    isr          16e-6
    gm-over-id   15.8
    pair-gm      108e-6
    tail         16e-6
    cc           1.68e-12
    beta         0.597
    a1           0.4
    g            0.2
    u1-peak      2.24
    u2-peak      4.21
    window-low   0.25
    window-high  0.95
    unit         80e-15
    unit-area    85.8
    margin       8
    cs-max       4e-12
}

# Accepted ranges, both ends included. Voltages stay within the 1.2 V
# supply. The other ranges reach far past the design values and are there to
# refuse a wrong exponent, which could run a search without end or scale a
# figure beyond the reach of the equations.
set ranges {
    vrefp        0        1.2      V
    vrefn        0        1.2      V
    vcm          0        1.2      V
    window-low   0        1.2      V
    window-high  0        1.2      V
    f0           100      10e6     Hz
    temperature  -273.15  200      C
    jitter       1e-15    1e-9     s
    quant-snr    0        200      dB
    flicker      1e-9     1e-2     V
    gm           1e-7     0.1      S
    isr          1e-9     0.1      A
    gm-over-id   1        40       /V
    pair-gm      1e-7     0.1      S
    tail         1e-9     0.1      A
    cc           1e-15    100e-12  F
    u1-peak      0        100      {}
    u2-peak      0        100      {}
    unit         1e-15    10e-12   F
    unit-area    0.1      1e5      um2
    margin       0        40       dB
    cs-max       1e-15    100e-12  F
}

# M and quant-m stay within the octaves that the tables print
set m_range {16 8192}

# Cs1 candidates searched, at most
set most_units 10000

proc usage {} {
    global defaults
    set text "usage: tclsh sizing/sizing.tcl \[--paper\] \[--design\] \[--name value ...\]\n"
    append text "  with neither run named, both are run\n"
    foreach {name value} $defaults {
        append text [format "  --%-12s %s\n" $name $value]
    }
    return $text
}

proc parse {arguments} {
    global defaults ranges m_range most_units
    lassign [budget::arguments $defaults $arguments [usage] {--paper --design}] options switches
    set runs [lmap switch $switches {string range $switch 2 end}]
    if {![llength $runs]} {
        set runs {paper design}
    }
    dict set options runs [lmap run {paper design} {
        if {$run ni $runs} continue
        set run
    }]

    # Checks on every design input
    foreach name {vrefp vrefn vcm f0 fs jitter quant-m flicker gm isr gm-over-id pair-gm tail cc
                  u1-peak u2-peak unit unit-area cs-max window-high} {
        dict set options $name [budget::positive $name [dict get $options $name]]
    }
    foreach name {quant-snr window-low margin} {
        dict set options $name [budget::number $name [dict get $options $name]]
    }
    foreach name {a1 g beta} {
        dict set options $name [budget::fraction $name [dict get $options $name]]
    }
    dict set options kelvin [budget::kelvin [dict get $options temperature]]
    dict set options temperature [budget::number temperature [dict get $options temperature]]

    # Ranges, then the order of references and window around VCM
    foreach {name low high symbol} $ranges {
        budget::within $name [dict get $options $name] $low $high $symbol
    }
    budget::within quant-m [dict get $options quant-m] {*}$m_range
    dict with options {}
    if {$vrefp <= $vrefn} {
        error "vrefp: $vrefp V must be above vrefn"
    }
    if {${window-low} >= $vcm} {
        error "window-low: ${window-low} V must be under vcm"
    }
    if {${window-high} <= $vcm} {
        error "window-high: ${window-high} V must be above vcm"
    }

    # The sampling rate fixes M
    set ratio [expr {$fs / (2 * $f0)}]
    budget::within "fs / (2 f0)" $ratio {*}$m_range
    if {abs($ratio - round($ratio)) > 1e-9} {
        error "fs / (2 f0) = $ratio is not a whole number"
    }
    dict set options oversampling [expr {int(round($ratio))}]

    # Cs1 candidates, bounded by count
    set units [expr {int(floor(${cs-max} / $unit * (1 + 1e-9)))}]
    if {$units > $most_units} {
        error "cs-max: ${cs-max} F is $units units of $unit F, more than the $most_units searched"
    }
    cs_candidates $options

    # Least Cf2 in units for which Cu2, Cx2 and Cd2 are whole units too
    dict set options cf2-units [budget::whole_units [list [expr {$g / $a1}] $g] 1000]

    if {"design" in [dict get $options runs]} {
        dict set options sndr-min [limit $limits sndr]
        dict set options stretch-min [limit $limits sndr_stretch]
    }
    return $options
}

# Minimum of one [[spec]] row of the limits file. A row ends at the next
# table header of any kind.
proc limit {path row} {
    if {[catch {open $path} fd]} {
        error "limits: cannot read $path"
    }
    set text [read $fd]
    close $fd

    set blocks {}
    set inside 0
    foreach text_line [split $text \n] {
        if {[regexp {^\s*\[} $text_line]} {
            set inside [regexp {^\s*\[\[\s*spec\s*\]\]\s*(#.*)?$} $text_line]
            if {$inside} {
                lappend blocks ""
            }
            continue
        }
        if {$inside} {
            lset blocks end "[lindex $blocks end]$text_line\n"
        }
    }

    set values {}
    foreach block $blocks {
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"\s*(#.*)?$} $block -> name] || $name ne $row} {
            continue
        }
        set mins [regexp -all -inline -line {^\s*min\s*=.*$} $block]
        if {![llength $mins]} {
            error "limits: row $row has no min"
        }
        if {[llength $mins] > 1} {
            error "limits: row $row has more than one min"
        }
        regexp {^\s*min\s*=([^#]*)(#.*)?$} [lindex $mins 0] -> value
        lappend values [budget::number "limits: $row min" [string trim $value]]
    }
    if {![llength $values]} {
        error "limits: no row $row in $path"
    }
    if {[llength $values] > 1} {
        error "limits: row $row appears [llength $values] times in $path"
    }
    return [lindex $values 0]
}

# Report line whose every figure must be finite
proc line {format args} {
    foreach value $args {
        if {[string is double -strict $value] && [string match -nocase *n* $value]} {
            error "figure $value is not finite in '[string trim [format $format {*}$args]]'"
        }
    }
    budget::line $format {*}$args
}

# ============================================================================
# First run, the paper's own values
# ============================================================================

proc paper_terms {m} {
    global paper
    dict with paper {}
    return [list \
        [budget::db [budget::quantisation $vpp $order $m]] \
        [budget::db [budget::thermal $kelvin $cs $m]] \
        [budget::settling_db $isr $gm $cs $cf $vpp $f0 $m] \
        [budget::db [budget::jitter $vpp $f0 $jitter $m]]]
}

proc paper_margin {requirement logm} {
    return [expr {$requirement - [budget::power_sum [paper_terms [expr {pow(2, $logm)}]]]}]
}

proc paper_run {} {
    global paper
    dict with paper {}
    set octaves {}
    for {set m 16} {$m <= 8192} {set m [expr {2 * $m}]} {
        lappend octaves $m
    }

    budget::rule "Run 1: Table 1 of the comparison paper, noise power in dB re 1 V2"
    line "%6s %10s %9s %9s %9s %9s %9s  %s" M "fs (MHz)" quant thermal settling jitter total largest
    set names {quantisation thermal settling jitter}
    set thermal_first ""
    set thermal_last ""
    foreach m $octaves {
        set terms [paper_terms $m]
        set largest [lindex $names [lsearch -real $terms [tcl::mathfunc::max {*}$terms]]]
        if {$largest eq "thermal"} {
            if {$thermal_first eq ""} {set thermal_first $m}
            set thermal_last $m
        }
        set row [list $m [expr {2 * $f0 * $m / 1e6}] {*}$terms [budget::power_sum $terms] $largest]
        line "%6d %10.2f %9.1f %9.1f %9.1f %9.1f %9.1f  %s" {*}$row
    }

    # Edges of the -89 dB range, between octaves, on a log scale of M
    set requirement -89.0
    set meets [list apply {{requirement m} {
        expr {[paper_margin $requirement [expr {log($m) / log(2)}]] >= 0}
    }} $requirement]
    set lowest [budget::least $octaves $meets]
    set highest [budget::greatest $octaves $meets]
    if {$lowest eq ""} {
        error "no octave of M meets $requirement dB with Table 1"
    }
    set lower [expr {pow(2, [budget::bisect [list paper_margin $requirement] 4 [expr {log($lowest) / log(2)}]])}]
    set upper [expr {pow(2, [budget::bisect [list paper_margin $requirement] [expr {log($highest) / log(2)}] 16])}]

    set crossing [budget::bisect {apply {{logm} {
        lassign [paper_terms [expr {pow(2, $logm)}]] quant thermal
        expr {$thermal - $quant}
    }}} 4 13]

    budget::rule "Run 1 against the paper's statements"
    line "%-52s %s" "thermal noise largest, octaves of M" "$thermal_first to $thermal_last"
    line "%-52s %.1f" "quantisation equals thermal noise at M" [expr {pow(2, $crossing)}]
    line "%-52s %.1f to %.1f" "total at or under -89 dB for M from" $lower $upper
    line "%-52s %.1f dB" "Eq. 1 at M = 256" [budget::snr_ideal $bits $order 256]
    line "%-52s %.1f dB" "Eq. 1 at M = 256 at the -9 dB input" [expr {[budget::snr_ideal $bits $order 256] - 9}]
    line "%-52s %.1f dB" "total at M = 256 against a full-scale sine" \
        [expr {[budget::db [expr {$vpp * $vpp / 8.0}]] - [budget::power_sum [paper_terms 256]]}]
    line "%-52s %s" "paper, Fig. 6" "thermal noise dominant for 128 < M < 256"
    line "%-52s %s" "paper, section 4" "-89 dB met for M from 64 to 362"
    line "%-52s %s" "paper, Fig. 5" "101 dB behavioural SNR at M = 256"
}

# ============================================================================
# Second run, this design
# ============================================================================

# Every noise term of the design at M and Cs1, as SNR in dB at -6 dBFS
proc design_terms {options m cs} {
    dict with options {}
    set vpp [expr {2 * ($vrefp - $vrefn)}]
    set signal [budget::db [expr {pow(($vrefp - $vrefn) / 2.0, 2) / 2.0}]]
    set cf [expr {$cs / $a1}]
    set cf2 [expr {${cf2-units} * $unit}]

    # Quantisation from the loop model at quant-m, scaled as Eq. 3 with M
    set second [expr {
        [budget::second_stage $kelvin [expr {$g / $a1 * $cf2}] [expr {1.0 / $a1}] $m]
        + 2 * [budget::second_stage $kelvin [expr {$g * $cf2}] 1.0 $m]}]
    return [dict create \
        quantisation [expr {${quant-snr} + 50 * log10($m / ${quant-m})}] \
        ktc          [expr {$signal - [budget::db [budget::thermal_differential $kelvin $cs $m]]}] \
        second       [expr {$signal - [budget::db $second]}] \
        jitter       [expr {$signal - [budget::db [budget::jitter $vpp $f0 $jitter $m]]}] \
        settling     [expr {$signal - [budget::settling_differential_db $isr $gm $cs $cf $vpp $f0 $m]}] \
        flicker      [expr {$signal - [budget::db [expr {$flicker * $flicker}]]}]]
}

proc design_snr {options m cs} {
    set levels [lmap snr [dict values [design_terms $options $m $cs]] {expr {-$snr}}]
    return [expr {-[budget::power_sum $levels]}]
}

proc meets {options target m cs} {
    expr {[design_snr $options $m $cs] >= $target}
}

# Cs1 counts for which Cf1 = Cs1 / a1 is a whole number of units too
proc cs_candidates {options} {
    global most_units
    dict with options {}
    set counts {}
    for {set count 1} {$count <= $most_units && $count * $unit <= ${cs-max} * (1 + 1e-9)} {incr count} {
        set feedback [expr {$count / $a1}]
        if {abs($feedback - round($feedback)) < 1e-9} {
            lappend counts $count
        }
    }
    if {![llength $counts]} {
        error "no Cs1 up to ${cs-max} F gives a whole number of units in Cs1 and Cf1"
    }
    return $counts
}

proc pick_cs {options target m} {
    set unit [dict get $options unit]
    budget::least [cs_candidates $options] [list apply {{options target m unit count} {
        meets $options $target $m [expr {$count * $unit}]
    }} $options $target $m $unit]
}

proc best_cs {options m} {
    set unit [dict get $options unit]
    budget::best [cs_candidates $options] [list apply {{options m unit count} {
        design_snr $options $m [expr {$count * $unit}]
    }} $options $m $unit]
}

# gm and slew current follow Cs1 from the reference, so that Eq. 5 keeps its
# exponent
proc scaled {options cs reference} {
    set scale [expr {$cs / $reference}]
    dict set options gm [expr {[dict get $options gm] * $scale}]
    dict set options isr [expr {[dict get $options isr] * $scale}]
    return $options
}

# Settling SNR of Eq. 5 at the given gm and slew current
proc settling_snr {options m cs gm isr} {
    dict set options gm $gm
    dict set options isr $isr
    return [dict get [design_terms $options $m $cs] settling]
}

proc design_run {options} {
    dict with options {}
    set binding ${sndr-min}
    set stretch ${stretch-min}
    set target [expr {$binding + $margin}]
    set vref [expr {$vrefp - $vrefn}]
    set m $oversampling

    set count [pick_cs $options $target $m]
    if {$count eq ""} {
        set best [best_cs $options $m]
        error [format "no Cs1 up to %.2f pF reaches %.1f dB at M = %d; the best is %.2f dB at %.3f pF" \
            [expr {${cs-max} / 1e-12}] $target $m [design_snr $options $m [expr {$best * $unit}]] \
            [expr {$best * $unit / 1e-12}]]
    }
    set cs [expr {$count * $unit}]
    set cf [expr {$cs / $a1}]
    set terms [design_terms $options $m $cs]
    set snr [design_snr $options $m $cs]

    budget::rule "Run 2: this design at [format %.0f $kelvin] K, SNR at -6 dBFS in dB, Cs1 = [format %.3f [expr {$cs / 1e-12}]] pF"
    line "%-44s %s" "binding row, margin, target" "$binding dB + $margin dB = $target dB"
    line "%6s %10s %9s %9s %9s %9s %9s %9s %9s" M "fs (MHz)" quant kT/C second jitter settling flicker total
    set octaves {}
    for {set octave 16} {$octave <= 8192} {set octave [expr {2 * $octave}]} {
        lappend octaves $octave
        set row [list $octave [expr {2 * $f0 * $octave / 1e6}]]
        set each [design_terms $options $octave $cs]
        foreach name {quantisation ktc second jitter settling flicker} {
            lappend row [dict get $each $name]
        }
        lappend row [design_snr $options $octave $cs]
        line "%6d %10.2f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" {*}$row
    }
    set least_m [budget::least $octaves [list apply {{options target cs m} {
        meets $options $target $m $cs
    }} $options $target $cs]]
    if {$least_m eq ""} {
        set least_m none
    }

    budget::rule "Run 2: picks"
    line "%-44s %d (fs = %.2f MHz)" "M = fs / 2 f0" $m [expr {$fs / 1e6}]
    line "%-44s %s" "least M in octaves that meets the target" $least_m
    line "%-44s %d units, %.3f pF" "Cs1, the least that meets the target" $count [expr {$cs / 1e-12}]
    line "%-44s %d units, %.3f pF" "Cf1 = Cs1 / a1" [expr {round($cf / $unit)}] [expr {$cf / 1e-12}]
    foreach {name ratio} [list Cf2 1 "Cu2 = (g / a1) Cf2" [expr {$g / $a1}] "Cx2 = g Cf2" $g "Cd2 = g Cf2" $g] {
        set units [expr {round($ratio * ${cf2-units})}]
        line "%-44s %d units, %.3f pF" $name $units [expr {$units * $unit / 1e-12}]
    }
    line "%-44s %.1f dB, %.1f dB over the binding row" "total at -6 dBFS" $snr [expr {$snr - $binding}]
    set signal [expr {pow($vref / 2.0, 2) / 2.0}]
    foreach {name label} {quantisation "quantisation, loop model" ktc "kT/C, Eq. 4 doubled"
                          second "second integrator" jitter "jitter, Eq. 6"
                          settling "settling, Eq. 5 per half, times 4" flicker "OTA 1 noise in band, flicker included"} {
        line "%-44s %.2f uV rms" $label [expr {sqrt($signal * pow(10, -[dict get $terms $name] / 10.0)) / 1e-6}]
    }

    # OTA needs for the settling term, kept 10 dB under the target's noise
    set allowance [expr {$target + 10}]
    set gm_low 1e-6
    set gm_high 1e-2
    set by_gm [list apply {{options m cs isr allowance gm} {
        expr {[settling_snr $options $m $cs $gm $isr] - $allowance}
    }} $options $m $cs $isr $allowance]
    set knee [expr {$vref * $a1 * $gm / (1 + $a1)}]
    set isr_low 1e-9
    set by_isr [list apply {{options m cs gm allowance isr} {
        expr {[settling_snr $options $m $cs $gm $isr] - $allowance}
    }} $options $m $cs $gm $allowance]
    set at_gm "at gm = [format %.0f [expr {$gm / 1e-6}]] uS"

    budget::rule "Run 2: OTA 1 for the settling term (at least $allowance dB)"
    if {[{*}$by_gm $gm_low] >= 0} {
        line "%-44s %.1f uS or less at I_SR = %.1f uA" "least gm" [expr {$gm_low / 1e-6}] [expr {$isr / 1e-6}]
    } elseif {[{*}$by_gm $gm_high] < 0} {
        line "%-44s none from %.1f to %.1f uS at I_SR = %.1f uA" "least gm" \
            [expr {$gm_low / 1e-6}] [expr {$gm_high / 1e-6}] [expr {$isr / 1e-6}]
    } else {
        set gm_needed [budget::bisect $by_gm $gm_low $gm_high]
        line "%-44s %.1f uS at I_SR = %.1f uA" "least gm" [expr {$gm_needed / 1e-6}] [expr {$isr / 1e-6}]
        line "%-44s %.1f MHz" "gm / (2 pi Cs1) at that gm" [expr {$gm_needed / (2 * $budget::pi * $cs) / 1e6}]
    }
    line "%-44s %.1f MHz" "gm / (2 pi Cs1) $at_gm" [expr {$gm / (2 * $budget::pi * $cs) / 1e6}]
    if {[{*}$by_isr $knee] < 0} {
        line "%-44s %s" "least I_SR $at_gm" "none up to [format %.1f [expr {$knee / 1e-6}]] uA"
    } elseif {[{*}$by_isr $isr_low] >= 0} {
        line "%-44s %.3f uA or less" "least I_SR $at_gm" [expr {$isr_low / 1e-6}]
    } else {
        set isr_needed [budget::bisect $by_isr $isr_low $knee]
        line "%-44s %.2f uA" "least I_SR $at_gm" [expr {$isr_needed / 1e-6}]
    }
    line "%-44s %.1f uA" "I_SR where K_int is least" [expr {$knee / 1e-6}]

    # Review finding R9, the settling term at given OTA figures
    budget::rule "Run 2: Eq. 5 at given OTA 1 figures (review finding R9)"
    line "%10s %10s %12s" "gm (uS)" "I_SR (uA)" "SNR (dB)"
    set miller_gm [expr {$beta * ${pair-gm} * $cs / $cc}]
    set miller_isr [expr {$tail * $miller_gm / ${pair-gm}}]
    foreach {gm_case isr_case} [list 62e-6 8e-6 $gm $isr ${pair-gm} $tail $miller_gm $miller_isr] {
        line "%10.1f %10.1f %12.1f" [expr {$gm_case / 1e-6}] [expr {$isr_case / 1e-6}] \
            [settling_snr $options $m $cs $gm_case $isr_case]
    }
    line %s "The rows are the failing case of the finding, the first estimate, the input pair's gm with the tail\
current, and the Miller OTA read as one pole of time constant Cs1 / gm, whose gm is beta gm1 Cs1 / Cc\
with the slew current scaled alike."

    # The same cases at the finding's own Cs1, read per half and once
    set finding_cs 1e-12
    budget::rule "Run 2: Eq. 5 at Cs1 = 1 pF, the capacitor of review finding R9"
    line "%10s %10s %12s %12s" "gm (uS)" "I_SR (uA)" "halves (dB)" "whole (dB)"
    foreach {gm_case isr_case} [list 62e-6 8e-6 $gm $isr] {
        set whole [budget::settling_db $isr_case $gm_case $finding_cs [expr {$finding_cs / $a1}] \
            [expr {2 * $vref}] $f0 $m]
        line "%10.1f %10.1f %12.1f %12.1f" [expr {$gm_case / 1e-6}] [expr {$isr_case / 1e-6}] \
            [settling_snr $options $m $finding_cs $gm_case $isr_case] [expr {[budget::db $signal] - $whole}]
    }
    line %s "The halves column is Eq. 5 per half times 4, the whole column Eq. 5 once on the differential swing."

    # Review finding R2, swing of both integrators per side
    budget::rule "Run 2: integrator swing per side (review finding R2)"
    line "%-12s %8s %8s %10s %10s %8s %12s" integrator peak gain "low (V)" "high (V)" used "margin (mV)"
    foreach {name peak gain} [list 1 ${u1-peak} $a1 2 ${u2-peak} $g] {
        set swing [budget::swing $peak $gain $vref $vcm ${window-low} ${window-high}]
        line "%-12s %8.2f %8.3f %10.3f %10.3f %7.0f%% %12.0f" $name $peak $gain \
            [dict get $swing low] [dict get $swing high] [expr {100 * [dict get $swing used]}] \
            [expr {1000 * [dict get $swing margin]}]
    }

    # Stretch row, with and without the margin
    budget::rule "Run 2: the $stretch dB stretch row at M = $m"
    set area [expr {2 * ($count + round($cf / $unit)) * ${unit-area}}]
    set tail [expr {2 * $gm / ${gm-over-id}}]
    line "%-44s %.3f pF, OTA 1 tail %.1f uA, MIM %.0f um2" "binding pick" [expr {$cs / 1e-12}] [expr {$tail / 1e-6}] $area
    foreach {label wanted} [list "stretch with margin" [expr {$stretch + $margin}] "stretch without margin" $stretch] {
        set count_stretch [budget::least [cs_candidates $options] [list apply {{options wanted m cs count} {
            set larger [expr {$count * [dict get $options unit]}]
            meets [scaled $options $larger $cs] $wanted $m $larger
        }} $options $wanted $m $cs]]
        if {$count_stretch eq ""} {
            line "%-44s %s" $label "no Cs1 up to [format %.2f [expr {${cs-max} / 1e-12}]] pF reaches [format %.1f $wanted] dB"
            continue
        }
        set area_stretch [expr {2 * ($count_stretch + round($count_stretch / $a1)) * ${unit-area}}]
        line "%-44s %.3f pF, OTA 1 tail %.1f uA, MIM %.0f um2" $label \
            [expr {$count_stretch * $unit / 1e-12}] [expr {$count_stretch * $unit / $cs * $tail / 1e-6}] $area_stretch
    }
    line %s "The OTA 1 tail is 2 gm / (gm / ID), and MIM counts Cs1 and Cf1 of both halves at their pitch."
}

# ============================================================================
# Main
# ============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [parse $argv]
        budget::hold
        if {"paper" in [dict get $options runs]} {
            paper_run
        }
        if {"design" in [dict get $options runs]} {
            design_run $options
        }
        budget::release
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
