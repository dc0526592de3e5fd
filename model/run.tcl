# ----------------------------------------------------------------------------
# run.tcl : state ranges and in-band SNDR of the loop model
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model.tcl]
source [file join $root sizing budget.tcl]

set fs        5.12e6
set band      20e3
set amplitude 0.5
set skip      64
set vref      0.6
set vcm       0.6
set window    {0.25 0.95}

# Writes the loop's bitstream for the inputs, one bit a line
proc record {settings path inputs} {
    set channel [open $path w]
    puts $channel [join [dict get [model::simulate $settings $inputs] bits] \n]
    close $channel
}

# Figures of fft.py on a record of n clocks from start
proc figures {path n bin shape start} {
    global root fs band
    model::fft_figures [exec python3 [file join $root benches fft.py] $path --fs $fs --n $n \
        --bin $bin --band $band --skip $start --window $shape]
}

# ============================================================================
# State ranges
# ============================================================================

set settings [model::settings -form delaying]
set a1 [model::double [dict get $settings a1]]
set g [model::double [dict get $settings g]]
set clocks 65536

budget::rule "State peaks at -6 dBFS over $clocks clocks, delaying form, a1 = $a1, g = $g"
budget::line "%-12s %-8s %10s %10s %10s %10s" "tone (kHz)" "phase" "|u1|" "|u2|" "used 1" "used 2"
set peaks {0 0}
foreach {bin start} {33 0 33 64 251 0 251 64} {
    set run [model::simulate $settings [model::sine $amplitude $bin $clocks $clocks $start]]
    set used {}
    foreach name {u1 u2} gain [list $a1 $g] {
        set swing [budget::swing [dict get $run $name] $gain $vref $vcm {*}$window]
        lappend used [format %.0f%% [expr {100 * [dict get $swing used]}]]
    }
    budget::line "%-12.2f %-8s %10.3f %10.3f %10s %10s" [expr {$fs * $bin / $clocks / 1e3}] \
        "clock $start" [dict get $run u1] [dict get $run u2] {*}$used
    set peaks [list [expr {max([lindex $peaks 0], [dict get $run u1])}] \
                    [expr {max([lindex $peaks 1], [dict get $run u2])}]]
}
budget::line "%-12s %-8s %10.3f %10.3f" "largest" "" {*}$peaks

# ============================================================================
# In-band SNDR against Eq. 1
# ============================================================================

set scratch [file join $root build model]
file mkdir $scratch
set m [expr {round($fs / (2 * $band))}]
set ideal [expr {[budget::snr_ideal 1 2 $m] + 20 * log10($amplitude)}]
set starts {64 65 66 67 68 69 70 71}

# Each record is a coherent sine from clock 64, so a later start only moves
# the phase of the tone

budget::rule "In-band SNDR at -6 dBFS, eight record starts from clock 64"
budget::line "%-8s %-6s %-6s %10s %10s %10s" N bin window least most "Eq. 1"
foreach {n bin} {2048 1 2048 3 16384 9 65536 33} {
    set count [expr {[lindex $starts end] + $n}]
    set path [file join $scratch sine_$n\_$bin.txt]
    record $settings $path [model::sine $amplitude $bin $n $count $skip]
    foreach shape {rect hann} {
        if {$shape eq "hann" && $bin < 3} {
            continue
        }
        set values {}
        foreach start $starts {
            lappend values [dict get [figures $path $n $bin $shape $start] sndr_db]
        }
        budget::line "%-8d %-6d %-6s %10.2f %10.2f %10.2f" $n $bin $shape \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $ideal
    }
}
puts "Eq. 1 is taken at M = $m and lowered by the 6 dB of the tone."

# ============================================================================
# Third harmonic against the band
# ============================================================================

# The input passes x - c x^3 with c = 0.016, which puts the third harmonic of
# the 0.5 tone at c 0.5^2 / 4 = 1e-3, or -60 dBc, ahead of an ideal loop.
set cubic 0.016
budget::rule "Third harmonic of -60 dBc at the input, record start 64"
budget::line "%-8s %-6s %-6s %-12s %-12s %10s %10s" N bin window "tone (kHz)" "HD3 bin" sndr_db thd_db
foreach {n bin shape} {2048 3 hann 4096 3 hann 16384 9 hann} {
    set inputs [lmap x [model::sine $amplitude $bin $n [expr {$skip + $n}] $skip] {
        expr {$x - $cubic * $x * $x * $x}
    }]
    set path [file join $scratch hd3_$n\_$bin.txt]
    record $settings $path $inputs
    set figures [figures $path $n $bin $shape $skip]
    set edge [expr {int(floor($band * $n / $fs + 1e-9))}]
    set harmonic [expr {3 * $bin <= $edge ? "[expr {3 * $bin}], in band" : "[expr {3 * $bin}], out"}]
    budget::line "%-8d %-6d %-6s %-12.2f %-12s %10s %10s" $n $bin $shape [expr {$fs * $bin / $n / 1e3}] \
        $harmonic [dict get $figures sndr_db] [dict get $figures thd_db]
}
