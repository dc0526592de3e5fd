# ----------------------------------------------------------------------------
# yield.tcl : code yield of the DC-input test under offsets
# ----------------------------------------------------------------------------

namespace eval yield {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable k 4
    # Sigmas of ota_offset at tt and of the comparator pair (datasheet
    # sections 2.11 and 1.3)
    variable defaults {
        sigma-ota1  3.11
        sigma-ota2  3.11
        sigma-comp  1.40
        dies        10000
        seed        20261224
        vref        0.6
    }
    variable names  {ota1 ota2 comp}
    variable titles {ota1 "OTA 1" ota2 "OTA 2" comp comparator}

    # Bounds that refuse a wrong exponent rather than any design value
    variable most_sigma 1000.0
    variable most_dies  1000000
    variable most_seed  2147483647
}
source [file join $yield::here model.tcl]
source [file join $yield::root sizing budget.tcl]

# ============================================================================
# Arguments
# ============================================================================

proc yield::usage {} {
    variable defaults
    set text "usage: tclsh model/yield.tcl \[--name value ...\]\n"
    foreach {name value} $defaults {
        append text [format "  --%-12s %s\n" $name $value]
    }
    append text "  sigmas in mV, vref in V\n"
    return $text
}

proc yield::parse {arguments} {
    variable defaults
    variable most_sigma
    variable most_dies
    variable most_seed
    set options [lindex [budget::arguments $defaults $arguments [usage]] 0]

    foreach name {sigma-ota1 sigma-ota2 sigma-comp} {
        set sigma [budget::number $name [dict get $options $name]]
        if {$sigma < 0} {
            error "$name: $sigma mV must be 0 or above"
        }
        if {$sigma > $most_sigma} {
            error "$name: $sigma mV must be at most $most_sigma"
        }
        dict set options $name $sigma
    }

    set dies [model::whole dies [dict get $options dies]]
    if {$dies < 1} {
        error "dies: $dies must be at least 1"
    }
    if {$dies > $most_dies} {
        error "dies: $dies must be at most $most_dies"
    }
    dict set options dies $dies

    set seed [model::whole seed [dict get $options seed]]
    if {$seed < 0 || $seed > $most_seed} {
        error "seed: $seed must be from 0 to $most_seed"
    }
    dict set options seed $seed

    set vref [budget::positive vref [dict get $options vref]]
    if {$vref > 1.2} {
        error "vref: $vref V must be at most 1.2, the supply"
    }
    dict set options vref $vref
    return $options
}

# ============================================================================
# Charge model with offsets
# ============================================================================

# Loop coefficients as doubles, capacitors in units of their Cf
proc yield::loop {settings vref} {
    variable k
    set loop [dict create k $k vref [expr {double($vref)}] \
        first [expr {double([dict get $settings first])}]]
    foreach name {cs1 cu2 cx2 cd2} {
        dict set loop $name [model::double [dict get $settings $name]]
    }
    return $loop
}

# One die at a DC input x in reference units, offsets in volts. Returns
# {U1 U2 bit} of each clock. A feedback list, one y a clock, replaces the
# decisions, which holds the loop on a given path.
proc yield::charge {loop x e1 e2 ec {feedback ""}} {
    dict with loop {}
    set dac [expr {$cx2 + $cd2}]
    set step2 [expr {($cu2 + $cx2 + $cd2) * $e2}]
    set step1 [expr {$cs1 * $e1}]
    set u1 $e1
    set u2 $e2
    set y $first
    set clocks {}
    for {set i 0} {$i < $k} {incr i} {
        if {$feedback ne ""} {
            set y [lindex $feedback $i]
        }
        set u2 [expr {$u2 + $cu2 * $u1 + $vref * ($cx2 * $x - $dac * $y) + $step2}]
        set u1 [expr {$u1 + $vref * $cs1 * ($x - $y) + $step1}]
        set bit [expr {$u2 > $ec}]
        lappend clocks [list $u1 $u2 $bit]
        set y [expr {$bit ? 1.0 : -1.0}]
    }
    return $clocks
}

proc yield::bits {clocks} {
    return [lmap clock $clocks {lindex $clock 2}]
}

# The code table at its bin centres, one dict a bin. Inputs holds the
# comparator input of each clock without offsets, in volts, from the exact
# trace.
proc yield::table {settings loop} {
    variable k
    set vref [dict get $loop vref]
    set table {}
    set index 0
    foreach bin [model::bins $settings $k] {
        lassign $bin low high code
        set centre [model::middle $low $high]
        set trace [model::trace $settings $k $centre]
        set x [model::double $centre]
        set bits [split $code ""]
        if {[bits [charge $loop $x 0.0 0.0 0.0]] ne $bits} {
            error "bin $index: the charge model without offsets gives another code than $code"
        }
        set inputs [lmap clock $trace {expr {[model::double [lindex $clock 0 end]] * $vref}}]
        lappend table [dict create index $index code $code x $x bits $bits inputs $inputs]
        incr index
    }
    return $table
}

# Whether every bin of the table reads its code on a die
proc yield::right {loop table e1 e2 ec} {
    foreach bin $table {
        if {[bits [charge $loop [dict get $bin x] $e1 $e2 $ec]] ne [dict get $bin bits]} {
            return 0
        }
    }
    return 1
}

# Offsets of a die that carries only the named one
proc yield::alone {name value} {
    switch -- $name {
        ota1 { return [list $value 0.0 0.0] }
        ota2 { return [list 0.0 $value 0.0] }
        comp { return [list 0.0 0.0 $value] }
    }
    error "offset: unknown name '$name'"
}

# ============================================================================
# Breaking offsets
# ============================================================================

# Change of the comparator input per volt of the named offset, each clock.
# The decisions are held at zero feedback, so only the offset moves U2.
proc yield::response {loop name} {
    set clocks [charge $loop 0.0 {*}[alone $name 1.0] [lrepeat [dict get $loop k] 0.0]]
    set ec [lindex [alone $name 1.0] 2]
    return [lmap clock $clocks {expr {[lindex $clock 1] - $ec}}]
}

# Least offset of each sign that flips a decision, as a dict by sign of
# {value bin clock input gain}, value in volts. Up to the first flip every
# comparator input is s + c e, and a decision flips at e = -s / c. An input
# of exactly zero reads 0, so it flips as soon as c e is above zero.
proc yield::breaks {loop table name} {
    set gains [response $loop $name]
    set least [dict create + "" - ""]
    foreach bin $table {
        set clock 1
        foreach s [dict get $bin inputs] c $gains {
            if {$c != 0} {
                set value [expr {abs($s / $c)}]
                set sign [expr {($s > 0) == ($c > 0) ? "-" : "+"}]
                set best [dict get $least $sign]
                if {$best eq "" || $value < [lindex $best 0]} {
                    dict set least $sign [list $value [dict get $bin index] $clock $s $c]
                }
            }
            incr clock
        }
    }
    return $least
}

# Least of the two signs, as {value sign}
proc yield::least {breaks} {
    set least ""
    foreach sign {+ -} {
        set best [dict get $breaks $sign]
        if {$best ne "" && ($least eq "" || [lindex $best 0] < [lindex $least 0])} {
            set least [list [lindex $best 0] $sign]
        }
    }
    return $least
}

# ============================================================================
# Monte Carlo
# ============================================================================

# Box-Muller on Tcl's own generator, one normal from each pair
proc yield::normal {} {
    set radius [expr {sqrt(-2.0 * log(rand()))}]
    return [expr {$radius * cos(2.0 * acos(-1) * rand())}]
}

# Whether an offset alone stays under the least break of its sign
proc yield::holds {breaks value} {
    set best [dict get $breaks [expr {$value > 0 ? "+" : "-"}]]
    expr {$best eq "" || abs($value) < [lindex $best 0]}
}

# Dies with every code right, and with each offset alone, as counts. A die
# with all three offsets is simulated. An offset alone holds every code
# exactly when it stays under its breaking value, so that count needs no
# run. Every die draws e1, e2 and ec in that order whatever the sigmas, so
# a zero sigma leaves the other offsets' draws as they were.
proc yield::monte_carlo {loop table breaks sigmas dies seed} {
    variable names
    expr {srand($seed)}
    set counts [dict create all 0 ota1 0 ota2 0 comp 0]
    for {set die 0} {$die < $dies} {incr die} {
        set offsets {}
        foreach name $names {
            lappend offsets [expr {[dict get $sigmas $name] * [normal]}]
        }
        if {[right $loop $table {*}$offsets]} {
            dict incr counts all
        }
        foreach name $names value $offsets {
            if {[holds [dict get $breaks $name] $value]} {
                dict incr counts $name
            }
        }
    }
    return $counts
}

# ============================================================================
# Report
# ============================================================================

proc yield::report {options table breaks counts} {
    variable k
    variable names
    variable titles
    dict with options {}

    budget::rule "Inputs, delaying form, K = $k, [llength $table] bins read at their centres"
    foreach name {sigma-ota1 sigma-ota2 sigma-comp} {
        budget::line "%-16s %10.3f mV" $name [dict get $options $name]
    }
    budget::line "%-16s %10d" dies $dies
    budget::line "%-16s %10d" seed $seed
    budget::line "%-16s %10.3f V" vref $vref

    budget::rule "Least offset that breaks a code, each offset alone"
    budget::line "%-12s %-5s %10s %5s %6s %6s %11s %7s" \
        offset sign break_mv bin code clock input_mv gain
    foreach name $names {
        foreach sign {+ -} {
            lassign [dict get $breaks $name $sign] value bin clock input gain
            budget::line "%-12s %-5s %10.3f %5d %6s %6d %11.3f %7.3f" \
                [dict get $titles $name] $sign [expr {$value * 1e3}] $bin \
                [dict get [lindex $table $bin] code] $clock [expr {$input * 1e3}] $gain
        }
    }

    budget::rule "Dies with every code right, $dies dies from seed $seed"
    budget::line "%-20s %10s %10s" offsets dies fraction
    set rows [list all "all three"]
    foreach name $names {
        lappend rows $name "[dict get $titles $name] alone"
    }
    foreach {name label} $rows {
        set count [dict get $counts $name]
        budget::line "%-20s %10d %10.4f" $label $count [expr {double($count) / $dies}]
    }

    budget::write ""
    budget::line "yield_fraction = %.4f" [expr {double([dict get $counts all]) / $dies}]
    foreach name $names {
        budget::line "break_%s_mv = %.3f" $name [expr {[lindex [least [dict get $breaks $name]] 0] * 1e3}]
    }
}

# ============================================================================
# Main
# ============================================================================

proc yield::main {arguments} {
    variable names
    budget::hold
    set options [parse $arguments]
    set settings [model::settings -form delaying]
    set loop [loop $settings [dict get $options vref]]
    set table [table $settings $loop]

    set breaks [dict create]
    foreach name $names {
        dict set breaks $name [breaks $loop $table $name]
    }
    set sigmas [dict create]
    foreach name $names {
        dict set sigmas $name [expr {[dict get $options sigma-$name] * 1e-3}]
    }
    set counts [monte_carlo $loop $table $breaks $sigmas [dict get $options dies] [dict get $options seed]]

    report $options $table $breaks $counts
    budget::release
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {yield::main $argv} message]} {
        puts stderr "yield: $message"
        exit 1
    }
}
