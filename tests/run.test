# ----------------------------------------------------------------------------
# run.test : picks, tone runs and fft.py path of model/run.tcl
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model run.tcl]

set delaying    [model::settings -form delaying]
set fft_script  [file join $root benches fft.py]
set echo_script [file join $root tests cases fft_echo.py]
set run_inputs  [makeDirectory run_inputs]

# ============================================================================
# Helpers
# ============================================================================

proc run_path {name} {
    global run_inputs
    file join $run_inputs $name
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Peaks and window use of a run, rounded for comparison
proc rounded {run} {
    list [format %.6f [dict get $run u1]] [format %.6f [dict get $run u2]] \
        {*}[lmap share [dict get $run used] {format %.6f $share}]
}

# Error message of a command, or "no error" when it returns
proc refusal {command} {
    if {[catch {uplevel 1 $command} message]} {
        return $message
    }
    return "no error"
}

# ============================================================================
# Least and most over record starts
# ============================================================================

test starts-1 {least and most of two unequal figures, in both orders} -body {
    list [run::extremes sndr_db {85.09 84.64}] [run::extremes sndr_db {84.64 85.09}]
} -result {{84.64 85.09} {84.64 85.09}}

test starts-2 {least and most in the middle of the list} -body {
    run::extremes sndr_db {81.60 39.70 88.61 39.73}
} -result {39.70 88.61}

test starts-3 {one figure is both the least and the most} -body {
    run::extremes sndr_db {85.55}
} -result {85.55 85.55}

test starts-4 {no figures fail} -body {
    run::extremes sndr_db {}
} -returnCodes error -result {sndr_db: no values}

test starts-5 {a figure that is not a finite number fails} -body {
    lmap values {{85.1 inf} {-Inf 85.1} {85.1 nan} {85.1 abc} {85.1 {}}} {
        refusal [list run::extremes sndr_db $values]
    }
} -result {{sndr_db: 'inf' is not a number} {sndr_db: '-Inf' is not a number} {sndr_db: 'nan' is not a number} {sndr_db: 'abc' is not a number} {sndr_db: '' is not a number}}

# ============================================================================
# Largest state peaks
# ============================================================================

# Each state takes its largest from a different run, so a pick of the
# smallest, or of one whole run, reads another pair.
test peaks-1 {largest |u1| and |u2| with the larger value first and last} -body {
    set first  {u1 2.241 u2 4.133}
    set second {u1 2.221 u2 4.213}
    list [run::largest [list $first $second]] [run::largest [list $second $first]]
} -result {{2.241 4.213} {2.241 4.213}}

test peaks-2 {the largest of three runs sits in the middle} -body {
    run::largest {{u1 2.203 u2 4.047} {u1 2.241 u2 4.213} {u1 2.205 u2 4.067}}
} -result {2.241 4.213}

test peaks-3 {no runs, a run without u2 and a garbled peak fail} -body {
    list [refusal {run::largest {}}] [refusal {run::largest {{u1 2.2 u2 4.1} {u1 2.2}}}] \
        [refusal {run::largest {{u1 2.2 u2 4.1} {u1 2.2 u2 nan}}}]
} -result {{peaks: no runs} {peaks: a run has no u2} {u2: 'nan' is not a number}}

# ============================================================================
# Tone runs
# ============================================================================

# The four inputs are 0, 0.5, 0 and -0.5. By hand v1 = 0, 0.6, 0.2, -0.4
# and v2 = 0, 0.5, 0.4, 0, so |u1| = 0.6 / 0.4 and |u2| = 0.5 / 0.2. Each
# side then swings 0.4 x 1.5 x 0.3 V = 0.18 V and 0.2 x 2.5 x 0.3 V = 0.15 V
# of the 0.35 V between VCM and the window.
test tone-1 {peaks and window use of a four-clock tone by hand} -body {
    rounded [run::tone $delaying 1 4 0]
} -result {1.500000 2.500000 0.514286 0.428571}

# From clock 1 the inputs are -0.5, 0, 0.5 and 0, which give v1 = -0.2,
# 0.2, 0, then 0.4 or -0.4, and v2 = -0.1, 0.2, 0, then 0.4 or -0.4. The
# third v2 is a tie, so the last sign is left to rounding.
test tone-2 {a start of one clock moves the tone, by hand} -body {
    set runs [run::tones $delaying {1 0 1 1} 4]
    list [lmap run $runs {lrange [rounded $run] 0 1}] [lmap run $runs {dict get $run start}] \
        [lmap peak [run::largest $runs] {format %.6f $peak}]
} -result {{{1.500000 2.500000} {1.000000 2.000000}} {0 1} {1.500000 2.500000}}

test tone-3 {the third harmonic just inside and just past the band edge} -body {
    # 20 kHz of 5.12 MHz is bin 27 of 6912 points and bin 26 of 6656
    list [run::harmonic 6912 9] [run::harmonic 6656 9] [run::harmonic 2048 3] [run::harmonic 4096 3]
} -result {{27, in band} {27, out} {9, out} {9, in band}}

# ============================================================================
# In-band SNDR through fft.py
# ============================================================================

test sndr-1 {starts 64 and 65 of the 2048-clock bin 1 record give the printed least and most} -body {
    set path [run_path sine_2048_1.txt]
    run::sine_record $delaying $path 2048 1 {64 65}
    run::spread $path 2048 1 rect {64 65}
} -result {39.70 81.60}

# The same record from the loop and a sine written out here, read by fft.py
# called directly
test sndr-2 {the record is the loop's own bitstream and fft.py reads it alike} -body {
    set pi [expr {acos(-1)}]
    set inputs {}
    for {set k 0} {$k < 65 + 2048} {incr k} {
        lappend inputs [expr {0.5 * sin(2.0 * $pi / 2048 * ($k - 64))}]
    }
    set own [write_text [run_path own_2048_1.txt] \
        "[join [dict get [model::simulate $delaying $inputs] bits] \n]\n"]
    set path [run_path sine_2048_1.txt]
    run::sine_record $delaying $path 2048 1 {64 65}
    set direct [exec python3 $fft_script $own --fs 5.12e6 --n 2048 --bin 1 --band 20e3 --skip 65]
    list [expr {[read_text $own] eq [read_text $path]}] [lindex [split $direct \n] 0] \
        [dict get [run::figures $path 2048 1 rect 65] sndr_db]
} -result {1 {sndr_db = 81.60} 81.60}

# ============================================================================
# Missing and garbled fft.py output
# ============================================================================

test fft-path-1 {a missing record fails} -body {
    run::spread [run_path nokit.txt] 2048 1 rect {64 65}
} -returnCodes error -match glob -result {fft: *nokit.txt*}

test fft-path-2 {a garbled record fails} -body {
    set path [write_text [run_path garbled.txt] "[string repeat 1\n0\n 1000]x\n[string repeat 1\n0\n 1000]"]
    run::figures $path 2048 1 rect 64
} -returnCodes error -match glob -result {fft: *garbled.txt:2001:*}

# fft_echo.py prints its input file in place of fft.py, so each file here is
# the output that run.tcl has to read.
test fft-path-3 {garbled or missing figures fail on the way through run.tcl} -setup {
    set saved $run::fft_script
    set run::fft_script $echo_script
} -body {
    set outputs {
        ""
        "sndr_db = 80.50\nsnr_db 81.00\n"
        "snr_db = 81.00\n"
        "sndr_db = nan\nsnr_db = 81.00\n"
        "sndr_db = -inf\nsnr_db = 81.00\n"
    }
    set index 0
    lmap text $outputs {
        set path [write_text [run_path echo_[incr index].txt] $text]
        list [refusal [list run::figures $path 2048 1 rect 64]] \
            [refusal [list run::spread $path 2048 1 rect {64 65}]]
    }
} -cleanup {
    set run::fft_script $saved
} -result {{{fft.py: no number for sndr_db in its output} {fft.py: no number for sndr_db in its output}} {{fft.py: unparsed line 'snr_db 81.00'} {fft.py: unparsed line 'snr_db 81.00'}} {{fft.py: no number for sndr_db in its output} {fft.py: no number for sndr_db in its output}} {{fft.py: no number for sndr_db in its output} {fft.py: no number for sndr_db in its output}} {{fft.py: no number for sndr_db in its output} {fft.py: no number for sndr_db in its output}}}

test fft-path-4 {the stand-in passes well-formed figures} -setup {
    set saved $run::fft_script
    set run::fft_script $echo_script
} -body {
    set path [write_text [run_path echo_good.txt] "sndr_db = 80.50\nsnr_db = 81.00\n"]
    run::spread $path 2048 1 rect {64 65}
} -cleanup {
    set run::fft_script $saved
} -result {80.50 80.50}

cleanupTests
