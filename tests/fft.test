# ----------------------------------------------------------------------------
# fft.test : in-band figures and refusals of fft.py
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set fft_script  [file join $root benches fft.py]
set tone_script [file join $root tests cases tone.py]
set fft_inputs  [makeDirectory fft_inputs]

# Writes an input with tone.py and returns its path
proc tone_file {name args} {
    global tone_script fft_inputs
    set path [file join $fft_inputs $name]
    exec python3 $tone_script $path {*}$args
    return $path
}

# N = 2048, bin 5 and a 20 kHz band unless given
proc fft_run {path args} {
    global fft_script
    exec python3 $fft_script $path --fs 5.12e6 --n 2048 --bin 5 --band 20e3 {*}$args
}

proc fft_status {path args} {
    set code [catch {fft_run $path {*}$args} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc fft_figures {path args} {
    set figures {}
    foreach line [split [fft_run $path {*}$args] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

# Values of the named figures, in the order given
proc fft_pick {names path args} {
    set figures [fft_figures $path {*}$args]
    lmap name $names {dict get $figures $name}
}

# A factor of 2 in power is 3 dB, so a tenth of a dB still catches it
proc fft_within_tenth {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach want $expected got $actual {
        if {![string is double -strict $want]} {
            if {$got ne $want} {return 0}
        } elseif {![string is double -strict $got] || abs($got - $want) > 0.1} {
            return 0
        }
    }
    return 1
}
customMatch tenth fft_within_tenth

set all_figures {sndr_db snr_db thd_db tone_dbfs spur_dbfs}

# ============================================================================
# Inputs
# ============================================================================

# A bin holds 2.5 kHz and the 20 kHz band ends at bin 8. A sine of amplitude
# 0.5 holds 0.125, a line of 0.005 holds 1.25e-5 and one of 0.001 holds 5e-7.
set lines_2_7  [tone_file lines_2_7.txt  --line 5 0.5 --line 2 0.005 --line 7 0.005]
set lines_2_8  [tone_file lines_2_8.txt  --line 5 0.5 --line 2 0.005 --line 8 0.005]
set white_5    [tone_file white_5.txt    --line 5 0.5 --white 0.001]
set white_1    [tone_file white_1.txt    --line 1 0.5 --white 0.001]
set bits_pm1   [tone_file bits_pm1.txt   --line 1 0.5 --modulate pm1]
set bits_01    [tone_file bits_01.txt    --line 1 0.5 --modulate 01]

# ============================================================================
# Figures against hand values
# ============================================================================

test fft-1 {the five figures in order} -body {
    lmap line [split [fft_run $lines_2_7] \n] {lindex $line 0}
} -result {sndr_db snr_db thd_db tone_dbfs spur_dbfs}

# 0.125 / 2.5e-5 = 5000, spur 1.25e-5 / 0.5
test fft-2 {two noise lines of 0.005 under a tone of 0.5} -body {
    fft_pick $all_figures $lines_2_7
} -match tenth -result {36.99 36.99 none_in_band -6.02 -46.02}

# Bins 1 to 4 and 6 to 8 hold 7 x 5e-7, and bins 10 and 15 are out of band
test fft-3 {white noise of 5e-7 a bin under a tone on bin 5} -body {
    fft_pick $all_figures $white_5
} -match tenth -result {45.53 45.53 none_in_band -6.02 -60.00}

# Bins 2 and 3 are the harmonics, 2 x 5e-7, and bins 4 to 8 the noise, 5 x 5e-7
test fft-4 {white noise under a tone on bin 1 splits into noise and harmonics} -body {
    fft_pick $all_figures $white_1 --bin 1
} -match tenth -result {45.53 46.99 -50.97 -6.02 -60.00}

# 0.125 / 1.25e-5 is 40 dB, 0.125 / 2.5e-5 is 36.99 dB
test fft-5 {a third harmonic of 0.005 in band} -body {
    set path [tone_file hd3.txt --line 1 0.5 --line 3 0.005 --line 6 0.005]
    set figures [fft_pick {sndr_db snr_db thd_db} $path --bin 1]
    lappend figures [expr {[lindex $figures 1] - [lindex $figures 0]}]
} -match tenth -result {36.99 40.00 -40.00 3.01}

# Harmonics 3.125e-6 + 1.25e-5 = 1.5625e-5 over 0.125, noise 1.25e-5
test fft-6 {harmonics 2 and 3 of 0.0025 and 0.005 in band} -body {
    set path [tone_file hd23.txt --line 1 0.5 --line 2 0.0025 --line 3 0.005 --line 6 0.005]
    set figures [fft_pick {sndr_db snr_db thd_db} $path --bin 1]
    lappend figures [expr {[lindex $figures 1] - [lindex $figures 0]}]
} -match tenth -result {36.48 40.00 -39.03 3.52}

# 2 x 683 = 1366 folds to 682 and 3 x 683 = 2049 folds to 1
test fft-7 {harmonics fold about fs/2 with the band at fs/2} -body {
    set path [tone_file folded.txt --line 683 0.5 --line 682 0.005 --line 1 0.005 --line 100 0.005]
    fft_pick {sndr_db snr_db thd_db} $path --bin 683 --band 2.56e6
} -match tenth -result {35.23 40.00 -36.99}

test fft-8 {full scale sets the dBFS reference} -body {
    set path [tone_file small.txt --line 5 0.3 --line 2 0.003]
    list {*}[fft_pick {tone_dbfs spur_dbfs} $path] \
        {*}[fft_pick {tone_dbfs spur_dbfs} $path --full-scale 0.6]
} -match tenth -result {-10.46 -50.46 -6.02 -46.02}

test fft-9 {a DC offset of 0.2 is no noise} -body {
    set path [tone_file offset.txt --line 5 0.5 --line 2 0.005 --line 7 0.005 --offset 0.2]
    fft_pick $all_figures $path
} -match tenth -result {36.99 36.99 none_in_band -6.02 -46.02}

# ============================================================================
# Tone and spur picks
# ============================================================================

# Each test reads the larger line at the lower bin, then at the higher bin.
# A line of 0.25 holds 0.03125, -12.04 dBFS, and one of 0.01 holds 5e-5.
test fft-34 {the tone pick takes the larger line on either side, rectangular} -body {
    set lower  [tone_file tone_lower.txt  --line 3 0.5  --line 7 0.25]
    set higher [tone_file tone_higher.txt --line 3 0.25 --line 7 0.5]
    list {*}[fft_pick {tone_dbfs spur_dbfs} $lower --bin 3] \
        {*}[fft_pick {tone_dbfs spur_dbfs} $higher --bin 3]
} -match tenth -result {-6.02 -12.04 -6.02 -6.02}

test fft-35 {the spur pick takes the larger line on either side, rectangular} -body {
    set lower  [tone_file spur_lower.txt  --line 5 0.5 --line 2 0.01  --line 7 0.005]
    set higher [tone_file spur_higher.txt --line 5 0.5 --line 2 0.005 --line 7 0.01]
    list {*}[fft_pick {tone_dbfs spur_dbfs} $lower] {*}[fft_pick {tone_dbfs spur_dbfs} $higher]
} -match tenth -result {-6.02 -40.00 -6.02 -40.00}

# ============================================================================
# Inputs that must read as bad
# ============================================================================

test fft-10 {a tone on bin 7 analysed as bin 5 reads far below 36.99 dB} -body {
    set path [tone_file bin_7.txt --line 7 0.5 --line 2 0.005]
    lassign [fft_pick {sndr_db tone_dbfs spur_dbfs} $path] sndr tone spur
    list [expr {$sndr < 0}] $tone $spur
} -match tenth -result {1 -6.02 -6.02}

test fft-11 {a tone on bin 5.5 leaks and reads far below the coherent one} -body {
    set coherent [tone_file bin_5.txt   --line 5 0.5   --line 2 0.005]
    set leaking  [tone_file bin_5p5.txt --line 5.5 0.5 --line 2 0.005]
    set sndr [fft_pick sndr_db $leaking]
    list [fft_pick sndr_db $coherent] [expr {$sndr < 10}]
} -match tenth -result {40.00 1}

# ============================================================================
# Band edge and skipped samples
# ============================================================================

# 0.7 x 2048 / 204.8 comes to 6.9999999999999991 in floating point
test fft-12 {a band edge on bin 7 in decimal keeps bin 7} -body {
    fft_pick {sndr_db snr_db} $lines_2_7 --fs 204.8 --band 0.7
} -match tenth -result {36.99 36.99}

test fft-13 {a 20 kHz band ends on bin 8 and counts its line} -body {
    fft_pick {sndr_db snr_db} $lines_2_8 --band 20e3
} -match tenth -result {36.99 36.99}

test fft-14 {a 19.9 kHz band ends on bin 7 and leaves the bin 8 line out} -body {
    fft_pick {sndr_db snr_db} $lines_2_8 --band 19.9e3
} -match tenth -result {40.00 40.00}

test fft-15 {a reset level over the skipped samples is dropped} -body {
    set path [tone_file reset.txt --line 5 0.5 --line 2 0.005 --line 7 0.005 --reset 100]
    set sndr [fft_pick sndr_db $path --skip 0]
    list [fft_pick sndr_db $path] [expr {$sndr < 0}]
} -match tenth -result {36.99 1}

# ============================================================================
# Layouts of the input
# ============================================================================

test fft-16 {a line of four values is refused} -body {
    set path [tone_file columns.txt --line 5 0.5 --line 2 0.005 --line 7 0.005 --columns 4]
    lindex [fft_status $path] 0
} -result 1

test fft-17 {a 0/1 bitstream reads as the same -1/+1 bitstream} -body {
    set pm1 [fft_run $bits_pm1 --bin 1]
    list [expr {$pm1 eq [fft_run $bits_01 --bin 1]}] \
        [expr {[dict get [fft_figures $bits_pm1 --bin 1] sndr_db] > 70}]
} -result {1 1}

# Known miss. The quantisation error of a bitstream is not periodic in N, so
# without a window the ends of the window leave a step. When the first
# integrator ends the window one unit away from where it began, the bits sum
# to 2 and a flat floor near -54 dBFS a bin fills the band. Two more settling
# clocks turn 83.39 dB into 39.72 dB, so the figure depends on where the
# window starts.
test fft-18 {known miss, a bitstream window that sums to 2 reads 40 dB low} -body {
    set path [tone_file bits_66.txt --line 1 0.5 --modulate pm1 --skip 66]
    list [fft_pick sndr_db $bits_pm1 --bin 1] [fft_pick sndr_db $path --bin 1 --skip 66]
} -result {83.39 39.72}

# ============================================================================
# Hann window
# ============================================================================

# N = 4096 with a 50 kHz band ends at bin 40. The tone holds bins 4 to 6, its
# harmonics 9 to 11 and 14 to 16, and a line of 0.005 on bin 25 holds
# 1.25e-5 over bins 24 to 26, so SNR = 10 log (0.125 / 1.25e-5) = 40 dB.
set hann_25 [tone_file hann_25.txt --n 4096 --line 5 0.5 --line 25 0.005]

test fft-hann-1 {a Hann window keeps a tone and a line apart} -body {
    exec python3 $fft_script $hann_25 --fs 5.12e6 --n 4096 --bin 5 --band 50e3 --window hann
} -match regexp -result {sndr_db = 40\.00\nsnr_db = 40\.00\nthd_db = -[0-9.]+\ntone_dbfs = -6\.02\nspur_dbfs = -46\.02}

# An offset of 0.05 would put 0.05^2 / 4 into bin 1 through the window,
# which reads 21.70 dB, unless the mean is taken out first
test fft-hann-7 {a DC offset under a Hann window is no noise} -body {
    set path [tone_file hann_offset.txt --n 4096 --line 5 0.5 --line 25 0.005 --offset 0.05]
    fft_pick {sndr_db snr_db spur_dbfs} $path --n 4096 --bin 5 --band 50e3 --window hann
} -match tenth -result {40.00 40.00 -46.02}

# The short form with an offset of 0.05: tone on bins 2 to 4, harmonics of
# 0.0025 and 0.005 on bins 5 to 7 and 8 to 10, and bin 1 left for noise
test fft-hann-8 {a DC offset leaves the short form unchanged} -body {
    set path [tone_file short_offset.txt --n 2560 --line 3 0.5 --line 6 0.0025 --line 9 0.005 --offset 0.05]
    fft_pick {sndr_db thd_db} $path --n 2560 --bin 3 --window hann
} -match tenth -result {39.03 -39.03}

test fft-hann-2 {a Hann window refuses a tone whose lobe touches DC} -body {
    fft_status $lines_2_7 --bin 1 --window hann
} -result {1 {fft: --bin 1 must be at least 3 with a Hann window, clear of DC}}

test fft-hann-3 {an unknown window is refused} -body {
    lindex [fft_status $lines_2_7 --window nokit] 0
} -result 1

# Where the rectangular window reads the ideal bitstream 40 dB low, Hann
# reads it near its true figure.
test fft-hann-4 {Hann is steady where the rectangular window fails} -body {
    set path [tone_file bits_8192.txt --n 8192 --line 3 0.5 --modulate pm1 --skip 68]
    set rect [fft_pick sndr_db $path --n 8192 --bin 3 --skip 68]
    set hann [fft_pick sndr_db $path --n 8192 --bin 3 --skip 68 --window hann]
    list [expr {$rect < 50}] [expr {$hann > 75}]
} -result {1 1}

# Lines 16 bins apart at N = 4096 and a 50 kHz band, as in fft-hann-1
set hann_options {--n 4096 --band 50e3 --window hann}

test fft-hann-5 {the tone pick takes the larger line on either side, Hann} -body {
    set lower  [tone_file hann_tone_lower.txt  --n 4096 --line 5 0.5  --line 21 0.25]
    set higher [tone_file hann_tone_higher.txt --n 4096 --line 5 0.25 --line 21 0.5]
    list {*}[fft_pick {tone_dbfs spur_dbfs} $lower {*}$hann_options] \
        {*}[fft_pick {tone_dbfs spur_dbfs} $higher {*}$hann_options]
} -match tenth -result {-6.02 -12.04 -6.02 -6.02}

test fft-hann-6 {the spur pick takes the larger line on either side, Hann} -body {
    set lower  [tone_file hann_spur_lower.txt  --n 4096 --line 5 0.5 --line 20 0.01  --line 30 0.005]
    set higher [tone_file hann_spur_higher.txt --n 4096 --line 5 0.5 --line 20 0.005 --line 30 0.01]
    list {*}[fft_pick {tone_dbfs spur_dbfs} $lower {*}$hann_options] \
        {*}[fft_pick {tone_dbfs spur_dbfs} $higher {*}$hann_options]
} -match tenth -result {-6.02 -40.00 -6.02 -40.00}

# ============================================================================
# Refusals
# ============================================================================

test fft-19 {an even tone bin at N = 2048 is refused} -body {
    fft_status $lines_2_7 --bin 4
} -result {1 {fft: --bin 4 shares the factor 4 with --n 2048}}

test fft-20 {tone bin 0 is refused} -body {
    fft_status $lines_2_7 --bin 0
} -result {1 {fft: --bin 0 must be at least 1}}

# -1 shares no factor with 2048 and lies under the band edge
test fft-36 {tone bin -1 is refused} -body {
    fft_status $lines_2_7 --bin -1
} -result {1 {fft: --bin -1 must be at least 1}}

test fft-21 {a tone bin past the band edge is refused} -body {
    fft_status $lines_2_7 --bin 9
} -result {1 {fft: --bin 9 must be under the band edge bin 8}}

test fft-22 {a tone bin on the band edge is refused} -body {
    fft_status $lines_2_7 --bin 7 --band 19.9e3
} -result {1 {fft: --bin 7 must be under the band edge bin 7}}

test fft-23 {N of 3000 with the tone on bin 5 is refused} -body {
    fft_status $lines_2_7 --n 3000
} -result {1 {fft: --bin 5 shares the factor 5 with --n 3000}}

test fft-24 {N of 1024 is refused} -body {
    fft_status $lines_2_7 --n 1024
} -result {1 {fft: --n 1024 must be at least 2048}}

test fft-37 {N of 2047 is refused} -body {
    fft_status $lines_2_7 --n 2047
} -result {1 {fft: --n 2047 must be at least 2048}}

test fft-25 {a band past fs/2 is refused} -body {
    fft_status $lines_2_7 --band 2.6e6
} -result {1 {fft: --band 2.6e+06 must be above 0 and at most fs/2 = 2.56e+06}}

test fft-26 {an input one sample short of skip + N is refused} -body {
    fft_status [tone_file short.txt --line 5 0.5 --count 2111]
} -match glob -result {1 {fft: */short.txt: 2111 samples, skip + N needs 2112}}

test fft-27 {a missing input is refused} -body {
    fft_status [file join $fft_inputs missing.txt]
} -match glob -result {1 {fft: */missing.txt: cannot read (No such file or directory)}}

test fft-28 {an empty input is refused} -setup {
    set path [makeFile {} empty.txt]
} -body {
    fft_status $path
} -cleanup {
    removeFile empty.txt
} -match glob -result {1 {fft: */empty.txt: no samples}}

test fft-29 {an input of comments alone is refused} -setup {
    set path [makeFile "# tone.py output\n# no samples follow" comments.txt]
} -body {
    fft_status $path
} -cleanup {
    removeFile comments.txt
} -match glob -result {1 {fft: */comments.txt: no samples}}

test fft-30 {a garbled value is refused with its line} -setup {
    set path [makeFile "# tone.py output\n0.5\n-0.5\n0.5x\n-0.5" garbled.txt]
} -body {
    fft_status $path
} -cleanup {
    removeFile garbled.txt
} -match glob -result {1 {fft: */garbled.txt:4: '0.5x' is not one number}}

test fft-31 {a nan sample is refused} -setup {
    set path [makeFile "0.5\nnan\n-0.5" nan.txt]
} -body {
    fft_status $path
} -cleanup {
    removeFile nan.txt
} -match glob -result {1 {fft: */nan.txt:2: 'nan' is not one number}}

test fft-32 {an input of zeros is refused} -body {
    fft_status [tone_file zeros.txt]
} -match glob -result {1 {fft: */zeros.txt: no power in band}}

test fft-33 {a bin that is no integer is refused} -body {
    fft_status $lines_2_7 --bin 5.5
} -result {1 {fft: argument --bin: invalid int value: '5.5'}}

# ============================================================================
# Any N from 2048
# ============================================================================

# At N = 2560 a bin holds 2 kHz and the band ends at bin 10. The harmonics
# of bin 3 on bins 6 and 9 hold 2 x 5e-7 and the other seven bins 7 x 5e-7.
test fft-38 {white noise of 5e-7 a bin under a tone on bin 3 at N = 2560} -body {
    set path [tone_file white_2560.txt --n 2560 --line 3 0.5 --white 0.001]
    fft_pick $all_figures $path --n 2560 --bin 3
} -match tenth -result {44.44 45.53 -50.97 -6.02 -60.00}

# Harmonics 3.125e-6 + 1.25e-5 = 1.5625e-5 over 0.125. With Hann the tone
# holds bins 2 to 4 and the harmonics 5 to 7 and 8 to 10.
test fft-39 {the tone and both harmonics on their own bins at N = 2560} -body {
    set path [tone_file hd23_2560.txt --n 2560 --line 3 0.5 --line 6 0.0025 --line 9 0.005]
    list {*}[fft_pick {sndr_db thd_db spur_dbfs} $path --n 2560 --bin 3] \
        {*}[fft_pick {sndr_db thd_db spur_dbfs} $path --n 2560 --bin 3 --window hann]
} -match tenth -result {39.03 -39.03 -46.02 39.03 -39.03 -46.02}

# A periodic Hann window holds a coherent tone in three bins to the last
# rounding error. The symmetric window of N points leaks it near -85 dBFS,
# which alone holds SNDR to 77 dB.
test fft-40 {a Hann window leaves no floor beside a lone tone} -body {
    set path [tone_file lone_2560.txt --n 2560 --line 3 0.5]
    lassign [fft_pick {snr_db spur_dbfs} $path --n 2560 --bin 3 --window hann] snr spur
    list [expr {$snr > 200}] [expr {$spur < -200}]
} -result {1 1}

test fft-41 {N of 2560 with the tone on bin 5 is refused} -body {
    fft_status $lines_2_7 --n 2560
} -result {1 {fft: --bin 5 shares the factor 5 with --n 2560}}

# At N = 2049 the last bin, 1024, lies under fs/2 and keeps its whole power
test fft-42 {an even tone bin at an odd N, with a line on the last bin} -body {
    set path [tone_file odd_2049.txt --n 2049 --line 2 0.5 --line 1024 0.005]
    fft_pick {sndr_db snr_db spur_dbfs} $path --n 2049 --bin 2 --band 2.56e6
} -match tenth -result {40.00 40.00 -46.02}

# The band ends at bin 80, with the harmonics on bins 6 and 9
test fft-43 {N of 20480 with the tone on bin 3} -body {
    set path [tone_file full_20480.txt --n 20480 --line 3 0.5 --line 41 0.005]
    fft_pick {sndr_db snr_db spur_dbfs} $path --n 20480 --bin 3
} -match tenth -result {40.00 40.00 -46.02}

# ============================================================================
# Options past their limits
# ============================================================================

test fft-44 {an infinite sampling rate is refused before any figure} -body {
    fft_status $lines_2_7 --fs inf
} -result {1 {fft: --fs inf must be finite}}

test fft-45 {an infinite full scale is refused before any figure} -body {
    fft_status $lines_2_7 --full-scale inf
} -result {1 {fft: --full-scale inf must be finite}}

test fft-46 {every float option must be finite} -body {
    lmap {option value} {--fs nan --band nan --band inf --full-scale 1e999} {
        fft_status $lines_2_7 $option $value
    }
} -result {{1 {fft: --fs nan must be finite}} {1 {fft: --band nan must be finite}}\
    {1 {fft: --band inf must be finite}} {1 {fft: --full-scale inf must be finite}}}

test fft-47 {a full scale of 0 or below is refused} -body {
    list [fft_status $lines_2_7 --full-scale 0] [fft_status $lines_2_7 --full-scale -1]
} -result {{1 {fft: --full-scale 0 must be above 0}} {1 {fft: --full-scale -1 must be above 0}}}

# 0.125 over 5e-601 is 5993.98 dB, and the spur 40 dB under it
test fft-48 {a full scale of 1e-300 still gives finite figures} -body {
    fft_pick {tone_dbfs spur_dbfs} $lines_2_7 --full-scale 1e-300
} -match tenth -result {5993.98 5953.98}

test fft-49 {a skip of -1 is refused} -body {
    fft_status $lines_2_7 --skip -1
} -result {1 {fft: --skip -1 must be 0 or above}}

# band x N overflows here, band / fs does not
test fft-50 {a sampling rate of 5.12e307 with a band of 2e305} -body {
    fft_pick {sndr_db snr_db} $lines_2_7 --fs 5.12e307 --band 2e305
} -match tenth -result {36.99 36.99}

test fft-51 {a band that leaves no bin for noise is refused} -body {
    fft_status $white_1 --bin 1 --band 7.5e3
} -result {1 {fft: no bin up to the band edge bin 3 is left for noise}}

# Bin 4 alone is noise, 5e-7, and bins 2 and 3 the harmonics
test fft-52 {a band that ends on bin 4 leaves bin 4 for noise} -body {
    fft_pick {sndr_db snr_db} $white_1 --bin 1 --band 10e3
} -match tenth -result {49.21 53.98}

# ============================================================================
# Samples out of range
# ============================================================================

# Sample 100 is on line 102, after the comment line
test fft-53 {a sample of 1e999 is refused with its line} -body {
    fft_status [tone_file inf_sample.txt --line 5 0.5 --replace 100 1e999]
} -match glob -result {1 {fft: */inf_sample.txt:102: '1e999' is not finite}}

test fft-54 {a sample of 1e400 among the skipped ones is refused} -body {
    fft_status [tone_file inf_skipped.txt --line 5 0.5 --replace 10 1e400]
} -match glob -result {1 {fft: */inf_skipped.txt:12: '1e400' is not finite}}

test fft-55 {a sample of 1e200 overflows the power and is refused} -body {
    fft_status [tone_file huge_sample.txt --line 5 0.5 --replace 100 1e200]
} -match glob -result {1 {fft: */huge_sample.txt: the power overflows, largest sample 1e+200}}

# The impulse puts 2e300 / 2048^2 in every bin, 2939.79 dB over 0.5. The
# tone bin and each of the seven noise bins then hold the same power, and
# SNDR is -10 log 7.
test fft-56 {a sample of 1e150 keeps the power in range and is read} -body {
    set path [tone_file large_sample.txt --line 5 0.5 --replace 100 1e150]
    fft_pick {sndr_db tone_dbfs} $path
} -match tenth -result {-8.45 2939.79}

# Squared, the noise bins come near 1e-334 and underflow to zero, while the
# tone bin near 1e-314 does not
test fft-57 {a tone whose noise underflows to zero is refused} -body {
    fft_status [tone_file tiny.txt --line 5 1e-160 --white 1e-170]
} -match glob -result {1 {fft: */tiny.txt: sndr_db comes out as inf}}

cleanupTests
