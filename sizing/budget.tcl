# ----------------------------------------------------------------------------
# budget.tcl : noise terms and picks of the modulator sizing
# ----------------------------------------------------------------------------

namespace eval budget {
    variable boltzmann 1.380649e-23
    variable pi        [expr {acos(-1)}]
    variable holding   0
    variable held      ""
}

# ============================================================================
# Arguments
# ============================================================================

proc budget::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$name: '$value' is not a number"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        error "$name: $value is out of range"
    }
    return $value
}

proc budget::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        error "$name: $value must be above 0"
    }
    return $value
}

proc budget::fraction {name value} {
    set value [positive $name $value]
    if {$value > 1} {
        error "$name: $value must be at most 1"
    }
    return $value
}

# Range check, both ends included
proc budget::within {name value low high {unit ""}} {
    set value [number $name $value]
    set shown [string trim "$value $unit"]
    if {$value < [number "$name low end" $low]} {
        error "$name: $shown must be at least $low"
    }
    if {$value > [number "$name high end" $high]} {
        error "$name: $shown must be at most $high"
    }
    return $value
}

proc budget::kelvin {celsius} {
    set celsius [number temperature $celsius]
    if {$celsius <= -273.15} {
        error "temperature: $celsius C is at or below absolute zero"
    }
    return [expr {$celsius + 273.15}]
}

# Options of a script as "--name value" over a dict of defaults, and bare
# switches. Returns {options switches}, the switches in the order given;
# --help prints the usage text and ends the script.
proc budget::arguments {defaults arguments usage {switches {}}} {
    set options $defaults
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag eq "--help"} {
            puts -nonewline $usage
            exit 0
        }
        if {$flag in $switches} {
            lappend given $flag
            continue
        }
        set name [string range $flag 2 end]
        if {![string match --* $flag] || ![dict exists $defaults $name]} {
            error "unknown argument '$flag'"
        }
        if {![llength $arguments]} {
            error "$flag: missing value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    return [list $options $given]
}

# ============================================================================
# Noise terms of the comparison paper, section 2 and section 3.1
# ============================================================================

# Eq. 1, ideal SNR in dB of an n-bit quantiser in a loop of the given order
proc budget::snr_ideal {bits order m} {
    variable pi
    set m [positive M $m]
    set power [expr {2 * $order + 1}]
    return [expr {6.02 * $bits + 1.76
                  + 10 * log10(pow($m / $pi, $power) * $pi * $power)}]
}

# Eq. 3, in-band quantisation noise in V2
proc budget::quantisation {vpp order m} {
    variable pi
    set m [positive M $m]
    set power [expr {2 * $order + 1}]
    return [expr {$vpp * $vpp * pow(1.0 / $m, $power) / 48.0
                  * pow($pi, 2 * $order) / $power}]
}

# Eq. 4 in its short form 4 kT / (M Cs), in V2
proc budget::thermal {kelvin cs m} {
    variable boltzmann
    set cs [positive Cs $cs]
    set m [positive M $m]
    return [expr {4.0 * $boltzmann * $kelvin / ($m * $cs)}]
}

# K_int of Eq. 5, in V2
proc budget::k_int {isr gm cs cf vpp} {
    return [expr {pow(10, [k_int_db $isr $gm $cs $cf $vpp] / 10.0)}]
}

# K_int in dB re 1 V2. Its exponential overflows when gm is large against
# the slew current, so it is formed in logarithms.
proc budget::k_int_db {isr gm cs cf vpp} {
    set isr [positive I_SR $isr]
    set gm [positive gm $gm]
    set ratio [expr {[positive Cs $cs] / [positive Cf $cf]}]
    set exponent [expr {2.0 * $vpp * $ratio * $gm / ($isr * (1 + $ratio)) - 1}]
    return [expr {20 * log10($isr / $gm) + 20 * log10(1 + $ratio)
                  + 10 * $exponent / log(10) - 10 * log10(3.0)}]
}

# Eq. 5, in-band settling noise in dB re 1 V2. It is formed in logarithms
# because the exponential underflows at low M.
proc budget::settling_db {isr gm cs cf vpp f0 m} {
    set m [positive M $m]
    set f0 [positive f0 $f0]
    set k [k_int_db $isr $gm $cs $cf $vpp]
    return [expr {$k - 10 * log10($m) - 10 * $gm / (2.0 * $f0 * $m * $cs) / log(10)}]
}

# Eq. 6, in-band jitter noise in V2
proc budget::jitter {vpp f0 jitter m} {
    variable pi
    set m [positive M $m]
    return [expr {$vpp * $vpp * pow(2 * $pi * $f0 * $jitter, 2) / (12.0 * $m)}]
}

# ============================================================================
# Terms of the fully differential design
# ============================================================================

# Each half is the paper's single-ended circuit with half the swing. Errors
# that are equal and opposite in the halves (settling) add in amplitude, four
# times the power of one half, while kT/C of the two halves is uncorrelated
# and adds in power.
proc budget::thermal_differential {kelvin cs m} {
    return [expr {2 * [thermal $kelvin $cs $m]}]
}

proc budget::settling_differential_db {isr gm cs cf vpp f0 m} {
    return [expr {10 * log10(4) + [settling_db $isr $gm $cs $cf [expr {$vpp / 2.0}] $f0 $m]}]
}

# Noise sampled on a capacitor of the second integrator, referred to the
# input. A charge into u2 is first-order shaped, so the in-band share of white
# noise is pi^2 / (3 M^3). The weight is the charge per volt relative to that
# of the input branch Cx2, and every capacitor samples twice on both halves.
proc budget::second_stage {kelvin capacitance weight m} {
    variable boltzmann
    variable pi
    set capacitance [positive C $capacitance]
    set m [positive M $m]
    set sampled [expr {4 * $boltzmann * $kelvin / $capacitance}]
    return [expr {$sampled * $weight * $weight * $pi * $pi / (3.0 * pow($m, 3))}]
}

# ============================================================================
# Figures
# ============================================================================

proc budget::db {power} {
    if {![string is double -strict $power] || $power <= 0} {
        error "db: power '$power' must be above 0"
    }
    return [expr {10 * log10($power)}]
}

proc budget::total {args} {
    set sum 0.0
    foreach term $args {
        if {![string is double -strict $term] || $term < 0} {
            error "total: noise power '$term' must be 0 or above"
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Sum of powers given in dB, in dB. The largest level is taken out before
# the powers are formed, because levels of some thousand dB, as Eq. 5 gives
# at low M, leave the range of a double.
proc budget::power_sum {levels} {
    if {![llength $levels]} {
        error "power sum: no levels"
    }
    set levels [lmap level $levels {number "power sum" $level}]
    set largest [tcl::mathfunc::max {*}$levels]
    set sum [total {*}[lmap level $levels {expr {pow(10, ($level - $largest) / 10.0)}}]]
    return [expr {$largest + [db $sum]}]
}

# Per-side swing of a state peak in reference units, against the window
proc budget::swing {peak gain vref vcm low high} {
    set peak [positive peak $peak]
    if {!($low < $vcm && $vcm < $high)} {
        error "swing: VCM $vcm is not inside the window $low V to $high V"
    }
    set side [expr {$gain * $peak * $vref / 2.0}]
    set half [expr {min($vcm - $low, $high - $vcm)}]
    return [dict create \
        low    [expr {$vcm - $side}] \
        high   [expr {$vcm + $side}] \
        used   [expr {$side / $half}] \
        margin [expr {$half - $side}]]
}

# ============================================================================
# Printing
# ============================================================================

proc budget::line {format args} {
    write [format $format {*}$args]
}

proc budget::rule {title} {
    write ""
    write $title
    write [string repeat - [string length $title]]
}

proc budget::write {text} {
    variable holding
    variable held
    if {$holding} {
        append held $text \n
    } else {
        puts $text
    }
}

# Output is held from hold to release, so that a run that stops with an
# error prints none of its report
proc budget::hold {} {
    variable holding 1
    variable held ""
}

proc budget::release {} {
    variable holding
    variable held
    puts -nonewline $held
    set holding 0
    set held ""
}

# ============================================================================
# Picks
# ============================================================================

# Smallest candidate for which the command prefix returns true
proc budget::least {candidates command} {
    foreach candidate [lsort -real -increasing $candidates] {
        if {[{*}$command $candidate]} {
            return $candidate
        }
    }
    return ""
}

proc budget::greatest {candidates command} {
    foreach candidate [lsort -real -decreasing $candidates] {
        if {[{*}$command $candidate]} {
            return $candidate
        }
    }
    return ""
}

# Candidate with the greatest value of the command prefix, the smallest
# candidate among equal values
proc budget::best {candidates command} {
    set best ""
    foreach candidate [lsort -real -increasing $candidates] {
        set value [{*}$command $candidate]
        if {$best eq "" || $value > $best_value} {
            set best $candidate
            set best_value $value
        }
    }
    return $best
}

# Root of a monotonic function between two bounds, by 200 halvings
proc budget::bisect {command low high} {
    set flow [{*}$command $low]
    set fhigh [{*}$command $high]
    if {$flow * $fhigh > 0} {
        error "bisect: no sign change between $low and $high"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set fmiddle [{*}$command $middle]
        if {$fmiddle * $flow > 0} {
            set low $middle
            set flow $fmiddle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Smallest whole number of units that makes every ratio a whole number too
proc budget::whole_units {ratios limit} {
    for {set units 1} {$units <= $limit} {incr units} {
        set whole 1
        foreach ratio $ratios {
            set count [expr {$ratio * $units}]
            if {abs($count - round($count)) > 1e-9 || round($count) < 1} {
                set whole 0
                break
            }
        }
        if {$whole} {
            return $units
        }
    }
    error "units: no count up to $limit makes the ratios $ratios whole"
}
