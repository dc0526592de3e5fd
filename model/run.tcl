# ----------------------------------------------------------------------------
# run.tcl : state ranges and in-band SNDR of the loop model
# ----------------------------------------------------------------------------

namespace eval run {
    variable here       [file dirname [file normalize [info script]]]
    variable root       [file dirname $here]
    variable fft_script [file join $root benches fft.py]

    variable fs        5.12e6
    variable band      20e3
    variable amplitude 0.5
    variable skip      64
    variable vref      0.6
    variable vcm       0.6
    variable window    {0.25 0.95}
    variable cubic     0.016
}
source [file join $run::here model.tcl]
source [file join $run::root sizing budget.tcl]

# ============================================================================
# Records and fft.py
# ============================================================================

# Writes the loop's bitstream for the inputs, one bit a line
proc run::record {settings path inputs} {
    set channel [open $path w]
    puts $channel [join [dict get [model::simulate $settings $inputs] bits] \n]
    close $channel
}

# Figures of fft.py on a record of n clocks from start
proc run::figures {path n bin shape start} {
    variable fft_script
    variable fs
    variable band
    model::fft_figures [exec python3 $fft_script $path --fs $fs --n $n \
        --bin $bin --band $band --skip $start --window $shape]
}

# ============================================================================
# Picks
# ============================================================================

# Least and most of the figures, as a pair
proc run::extremes {name values} {
    if {![llength $values]} {
        error "$name: no values"
    }
    foreach value $values {
        budget::number $name $value
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Largest |u1| and |u2| over the runs
proc run::largest {runs} {
    if {![llength $runs]} {
        error "peaks: no runs"
    }
    set peaks {}
    foreach name {u1 u2} {
        set values {}
        foreach run $runs {
            if {![dict exists $run $name]} {
                error "peaks: a run has no $name"
            }
            lappend values [budget::number $name [dict get $run $name]]
        }
        lappend peaks [tcl::mathfunc::max {*}$values]
    }
    return $peaks
}

# ============================================================================
# Runs
# ============================================================================

# Peaks and window use of a tone on bin over clocks, zero at clock start
proc run::tone {settings bin clocks start} {
    variable amplitude
    variable vref
    variable vcm
    variable window
    set run [model::simulate $settings [model::sine $amplitude $bin $clocks $clocks $start]]
    set used {}
    foreach name {u1 u2} gain [list [model::double [dict get $settings a1]] \
                                    [model::double [dict get $settings g]]] {
        set swing [budget::swing [dict get $run $name] $gain $vref $vcm {*}$window]
        lappend used [dict get $swing used]
    }
    return [dict create bin $bin start $start u1 [dict get $run u1] u2 [dict get $run u2] used $used]
}

# Tone runs for a list of {bin start} pairs
proc run::tones {settings pairs clocks} {
    set runs {}
    foreach {bin start} $pairs {
        lappend runs [tone $settings $bin $clocks $start]
    }
    return $runs
}

# A coherent sine of n clocks from clock skip, long enough for every start
proc run::sine_record {settings path n bin starts} {
    variable amplitude
    variable skip
    set count [expr {[tcl::mathfunc::max {*}$starts] + $n}]
    record $settings $path [model::sine $amplitude $bin $n $count $skip]
}

# Least and most SNDR of one record over the starts
proc run::spread {path n bin shape starts} {
    set values {}
    foreach start $starts {
        lappend values [dict get [figures $path $n $bin $shape $start] sndr_db]
    }
    return [extremes sndr_db $values]
}

# Figures of a tone passed through x - c x^3, read from clock skip
proc run::distorted {settings path n bin shape} {
    variable amplitude
    variable skip
    variable cubic
    set inputs [lmap x [model::sine $amplitude $bin $n [expr {$skip + $n}] $skip] {
        expr {$x - $cubic * $x * $x * $x}
    }]
    record $settings $path $inputs
    return [figures $path $n $bin $shape $skip]
}

# Bin of the third harmonic and whether it is in band
proc run::harmonic {n bin} {
    variable fs
    variable band
    set edge [expr {int(floor($band * $n / $fs + 1e-9))}]
    set third [expr {3 * $bin}]
    return [expr {$third <= $edge ? "$third, in band" : "$third, out"}]
}

# ============================================================================
# Main
# ============================================================================

proc run::main {} {
    variable root
    variable fs
    variable band
    variable amplitude
    variable skip

    # State ranges
    set settings [model::settings -form delaying]
    set a1 [model::double [dict get $settings a1]]
    set g [model::double [dict get $settings g]]
    set clocks 65536

    budget::rule "State peaks at -6 dBFS over $clocks clocks, delaying form, a1 = $a1, g = $g"
    budget::line "%-12s %-8s %10s %10s %10s %10s" "tone (kHz)" "phase" "|u1|" "|u2|" "used 1" "used 2"
    set runs [tones $settings {33 0 33 64 251 0 251 64} $clocks]
    foreach run $runs {
        set used [lmap share [dict get $run used] {format %.0f%% [expr {100 * $share}]}]
        budget::line "%-12.2f %-8s %10.3f %10.3f %10s %10s" \
            [expr {$fs * [dict get $run bin] / $clocks / 1e3}] "clock [dict get $run start]" \
            [dict get $run u1] [dict get $run u2] {*}$used
    }
    budget::line "%-12s %-8s %10.3f %10.3f" "largest" "" {*}[largest $runs]

    # In-band SNDR against Eq. 1
    set scratch [file join $root build model]
    file mkdir $scratch
    set m [expr {round($fs / (2 * $band))}]
    set ideal [expr {[budget::snr_ideal 1 2 $m] + 20 * log10($amplitude)}]
    set starts {64 65 66 67 68 69 70 71}

    # Each record is a coherent sine from clock 64, so a later start only
    # moves the phase of the tone
    budget::rule "In-band SNDR at -6 dBFS, eight record starts from clock 64"
    budget::line "%-8s %-6s %-6s %10s %10s %10s" N bin window least most "Eq. 1"
    foreach {n bin} {2048 1 2048 3 16384 9 65536 33} {
        set path [file join $scratch sine_$n\_$bin.txt]
        sine_record $settings $path $n $bin $starts
        foreach shape {rect hann} {
            if {$shape eq "hann" && $bin < 3} {
                continue
            }
            budget::line "%-8d %-6d %-6s %10.2f %10.2f %10.2f" $n $bin $shape \
                {*}[spread $path $n $bin $shape $starts] $ideal
        }
    }
    puts "Eq. 1 is taken at M = $m and lowered by the 6 dB of the tone."

    # Third harmonic against the band. The input passes x - c x^3 with
    # c = 0.016, which puts the third harmonic of the 0.5 tone at
    # c 0.5^2 / 4 = 1e-3, or -60 dBc, ahead of an ideal loop.
    budget::rule "Third harmonic of -60 dBc at the input, record start $skip"
    budget::line "%-8s %-6s %-6s %-12s %-12s %10s %10s" N bin window "tone (kHz)" "HD3 bin" sndr_db thd_db
    foreach {n bin shape} {2048 3 hann 4096 3 hann 16384 9 hann} {
        set figures [distorted $settings [file join $scratch hd3_$n\_$bin.txt] $n $bin $shape]
        budget::line "%-8d %-6d %-6s %-12.2f %-12s %10s %10s" $n $bin $shape [expr {$fs * $bin / $n / 1e3}] \
            [harmonic $n $bin] [dict get $figures sndr_db] [dict get $figures thd_db]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch run::main message]} {
        puts stderr "run: $message"
        exit 1
    }
}
