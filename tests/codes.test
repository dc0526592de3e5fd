# ----------------------------------------------------------------------------
# codes.test : DC-input codes, DOUT timing and model run figures
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model model.tcl]

set codes_script [file join $root model codes.tcl]
set delaying [model::settings -form delaying]

proc codes_status {args} {
    global codes_script
    set code [catch {exec tclsh $codes_script {*}$args} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [lindex [split [string trimright $output] \n] end]]
}

# Row of the code file for one bin, as {code least_mv}
proc codes_row {text bin} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $bin} {
            return [list [lindex $line 5] [lindex $line 6]]
        }
    }
    return ""
}

# ============================================================================
# Expected codes
# ============================================================================

test codes-1 {the committed code file is what the generator writes} -body {
    set fresh [exec tclsh $codes_script]
    set fd [open [file join $root benches sdm_codes codes_k4.txt]]
    set kept [read $fd]
    close $fd
    expr {[string trimright $fresh] eq [string trimright $kept]}
} -result 1

# At x = 1/12 the first decision is on u2 = x, so the comparator sees
# g x 0.6 V / 12 = 10 mV, the narrowest of the table.
test codes-2 {the bins next to zero leave the comparator 10 mV} -body {
    set text [exec tclsh $codes_script]
    list [codes_row $text 5] [codes_row $text 6]
} -result {{0110 10.000} {1001 10.000}}

# At x = -13/15 the states u2 are -13/15, -3/5, -1/5 and 1/3, so the least
# is 0.2 x 1/5 x 600 mV = 24 mV.
test codes-3 {the least decision of bin 1 by hand} -body {
    codes_row [exec tclsh $codes_script] 1
} -result {0001 24.000}

test codes-4 {a mismatched Cx2 moves the bins} -body {
    set text [exec tclsh $codes_script --cx2 21/100]
    expr {[codes_row $text 5] ne {0110 10.000}}
} -result 1

test codes-5 {a reference of 0 V is refused} -body {
    codes_status --vref 0
} -result {1 {codes: vref: '0' must be a number of volts above 0 and below 10}}

test codes-6 {K = 0 is refused} -body {
    lindex [codes_status --k 0] 0
} -result 1

test codes-7 {an unknown argument is refused} -body {
    codes_status --nokit 1
} -result {1 {codes: unknown argument '--nokit'}}

test codes-8 {an argument without its value is refused} -body {
    codes_status --k
} -result {1 {codes: --k: missing value}}

# ============================================================================
# DOUT timing
# ============================================================================

test timing-1 {K + 2 edges give the table code at every bin centre} -body {
    set wrong {}
    foreach bin [model::bins $delaying 4] {
        lassign $bin low high code
        set centre [model::middle $low $high]
        set edges [model::dout $delaying 4 $centre low 0]
        if {[llength $edges] != 6 || [model::read_code $edges 4] ne $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test timing-2 {the first DOUT after reset is the discarded reset decision} -body {
    model::dout $delaying 4 1/12 low 0
} -result {0 0 1 0 0 1}

test timing-3 {K + 1 edges hold no code} -body {
    model::read_code {0 0 1 0 0} 4
} -returnCodes error -result {read: 5 edges hold no 4-bit code, which needs 6}

# RST released while CLK is high shifts the code by one decision
test timing-4 {a release in the high half without the hold reads another code} -body {
    model::read_code [model::dout $delaying 4 1/12 high 0] 4
} -result 0011

test timing-5 {the hold gives the same code in either half} -body {
    set differ {}
    foreach bin [model::bins $delaying 4] {
        lassign $bin low high code
        set centre [model::middle $low $high]
        if {[model::dout $delaying 4 $centre high 1] ne [model::dout $delaying 4 $centre low 0]} {
            lappend differ $code
        }
    }
    set differ
} -result {}

test timing-6 {a garbled release is refused} -body {
    model::dout $delaying 4 1/12 middle 0
} -returnCodes error -result {release: 'middle' must be low or high}

# ============================================================================
# Model run figures
# ============================================================================

# At x = 1/12 the paper recursion gives u1 = 1/12, -5/6, 1/4, 4/3 and
# u2 = 1/12, -7/4, -1/2, 11/6.
test run-1 {state peaks of four clocks by hand} -body {
    set run [model::simulate $delaying [lrepeat 4 [expr {1.0 / 12}]]]
    list [format %.6f [dict get $run u1]] [format %.6f [dict get $run u2]] [dict get $run bits]
} -result {1.333333 1.833333 {1 0 0 1}}

test run-2 {figures of fft.py are read by name} -body {
    dict get [model::fft_figures "sndr_db = 80.50\nsnr_db = 81.00\nthd_db = none_in_band"] sndr_db
} -result 80.50

test run-3 {an unparsed line of fft.py fails} -body {
    model::fft_figures "sndr_db = 80.50\nsnr_db 81.00"
} -returnCodes error -result {fft.py: unparsed line 'snr_db 81.00'}

test run-4 {a missing SNR fails} -body {
    model::fft_figures "sndr_db = 80.50"
} -returnCodes error -result {fft.py: no number for snr_db in its output}

test run-5 {a figure that is not a number fails} -body {
    model::fft_figures "sndr_db = inf\nsnr_db = 81.00"
} -returnCodes error -result {fft.py: no number for sndr_db in its output}

cleanupTests
