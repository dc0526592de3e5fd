# ----------------------------------------------------------------------------
# model.test : loop model against the published code tables
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model model.tcl]

set paper    [model::settings]
set order1   [model::settings -order 1]
set delaying [model::settings -form delaying]
set nudge    {1 1000000000}

# ============================================================================
# Helpers
# ============================================================================

# Rows {range code width dnl output inl} of Tables 1 and 2, as copied
proc published {} {
    global root
    set fd [open [file join $root tests fixtures metrological_tables.txt]]
    set lines [split [read $fd] \n]
    close $fd
    set tables [dict create 1 {} 2 {}]
    set table ""
    foreach line $lines {
        if {[regexp {Table ([12])\. Transfer function} $line -> table]} {
            continue
        }
        if {$table eq "" || ![regexp {^\$[-0-9]} $line]} {
            continue
        }
        set cells [split $line \t]
        lset cells 0 [string trim [lindex $cells 0] "$"]
        dict lappend tables $table $cells
    }
    return $tables
}
set published [published]

# A printed number agrees with the model within half a unit of its last
# digit, the bound included because -0.0625 is printed as -0.063. A value
# ending in "..." repeats its last digit (0.166... is 1/6), so it is exact
# and must agree exactly.
proc agrees {text value} {
    if {$text eq "" || $value eq ""} {
        return [expr {$text eq $value}]
    }
    if {[regexp {^(-?\d*\.\d*)(\d)\.\.\.$} $text -> head digit]} {
        set places [string length [lindex [split $head .] 1]]
        set repeat [model::ratio $digit [expr {9 * 10 ** $places}]]
        return [expr {[model::compare [model::add [model::rational printed $head] $repeat] $value] == 0}]
    }
    set places [string length [lindex [split $text .] 1]]
    set error [model::subtract [model::rational printed $text] $value]
    set error [list [expr {abs([lindex $error 0])}] [lindex $error 1]]
    return [expr {[model::compare $error [list 1 [expr {2 * 10 ** $places}]]] <= 0}]
}

proc shown {value} {
    expr {$value eq "" ? "blank" : [model::number $value]}
}

# Every cell where the model's table at K = 4 differs from the printed one,
# as {table range column printed model}
proc differences {settings table} {
    global published
    set rows [dict get [model::table $settings 4] rows]
    set printed [dict get $published $table]
    if {[llength $rows] != [llength $printed]} {
        return [list [list $table all rows [llength $printed] [llength $rows]]]
    }
    set found {}
    foreach row $rows line $printed {
        lassign $line range code width dnl output inl
        regexp {^(\S+) < V_X < (\S+)$} $range -> low high
        set model_range "[model::fraction [dict get $row low]] < V_X < [model::fraction [dict get $row high]]"
        if {[model::compare [model::rational low $low] [dict get $row low]] != 0
                || [model::compare [model::rational high $high] [dict get $row high]] != 0} {
            lappend found [list $table $range range $range $model_range]
        }
        if {$code ne [dict get $row code]} {
            lappend found [list $table $range code $code [dict get $row code]]
        }
        foreach column {width dnl output inl} {
            if {![agrees [set $column] [dict get $row $column]]} {
                lappend found [list $table $range $column [set $column] [shown [dict get $row $column]]]
            }
        }
    }
    return $found
}

# Printed values that the model does not reproduce, with the reason
set expected_differences {
    {2  {-5/6 < V_X < -2/3}  dnl   0.014   0.0133   {0.18 - 0.166 with the bin width cut to three decimals, exactly 1/75}}
    {2  {-2/3 < V_X < -0.3}  dnl   -0.186  -0.1867  {0.18 - 0.366 with the bin width cut to three decimals, exactly -14/75}}
    {2  {-0.3 < V_X < -1/6}  inl   0.33    0.0333   {misplaced decimal point, the mirror bin is printed -0.033}}
    {2  {-1/6 < V_X < 0}     dnl   0.014   0.0133   {0.18 - 0.166 with the bin width cut to three decimals, exactly 1/75}}
    {2  {0 < V_X < 1/6}      dnl   0.014   0.0133   {0.18 - 0.166 with the bin width cut to three decimals, exactly 1/75}}
    {2  {0.3 < V_X < 2/3}    dnl   -0.186  -0.1867  {0.18 - 0.366 with the bin width cut to three decimals, exactly -14/75}}
    {2  {2/3 < V_X < 5/6}    dnl   0.014   0.0133   {0.18 - 0.166 with the bin width cut to three decimals, exactly 1/75}}
}

proc listed_for {table} {
    global expected_differences
    lmap entry $expected_differences {
        expr {[lindex $entry 0] == $table ? [lrange $entry 0 4] : [continue]}
    }
}

# Problems against the list: a difference not listed, or a listed one gone
proc unlisted {found table} {
    set listed [listed_for $table]
    set problems {}
    foreach difference $found {
        if {$difference ni $listed} {
            lappend problems "not listed: $difference"
        }
    }
    foreach entry $listed {
        if {$entry ni $found} {
            lappend problems "listed but gone: $entry"
        }
    }
    return $problems
}

proc report {found} {
    global expected_differences
    foreach entry $expected_differences {
        lassign $entry table range column printed value reason
        if {[list $table $range $column $printed $value] in $found} {
            puts "    Table $table, $range, $column: printed $printed, model $value ($reason)"
        }
    }
}

# Bins as text, {low high code} with fractions
proc bins_text {bins} {
    lmap bin $bins {
        lassign $bin low high code
        list [model::fraction $low] [model::fraction $high] $code
    }
}

# ============================================================================
# Rationals
# ============================================================================

test rational-1 {integers, decimals, exponents, fractions and pairs} -body {
    lmap value {2/5 -0.75 0.3 1e-9 -1.5e2 007 08/010 {3 4} .5 -0} {model::rational x $value}
} -result {{2 5} {-3 4} {3 10} {1 1000000000} {-150 1} {7 1} {4 5} {3 4} {1 2} {0 1}}

test rational-2 {garbled values fail} -body {
    lmap value {abc "" nan inf 0x1F . 5/ 1/2/3 {1 2 3}} {
        catch {model::rational x $value} message
        set message
    }
} -result {{x: 'abc' is not a number} {x: '' is not a number} {x: 'nan' is not a number} {x: 'inf' is not a number} {x: '0x1F' is not a number} {x: '.' is not a number} {x: '5/' is not a number} {x: '1/2/3' is not a number} {x: '1 2 3' is not a number}}

test rational-3 {a zero denominator fails} -body {
    model::rational x 1/0
} -returnCodes error -result {x: '1/0' has a zero denominator}

test rational-4 {an exponent past 300 fails} -body {
    model::rational x 1e301
} -returnCodes error -result {x: '1e301' is out of range}

test rational-5 {edges print as short decimals or fractions} -body {
    lmap value {2/3 5/6 3/10 1/6 -3/4 -1 0 1/8 1/16} {model::fraction [model::rational x $value]}
} -result {2/3 5/6 0.3 1/6 -0.75 -1 0 0.125 1/16}

test rational-6 {numbers round halves away from zero} -body {
    lmap value {-1/16 1/12 -14/75 1/20000 -1/20000} {model::number [model::rational x $value]}
} -result {-0.0625 0.0833 -0.1867 0.0001 -0.0001}

# ============================================================================
# Tolerance of the comparison
# ============================================================================

test tolerance-1 {half a unit of the last printed digit agrees} -body {
    list [agrees 0.10 {21 200}] [agrees -0.063 {-1 16}] [agrees -1 {-3 2}]
} -result {1 1 1}

test tolerance-2 {just past half a unit does not agree} -body {
    list [agrees 0.10 {21000001 200000000}] [agrees -0.063 {-62499 1000000}] \
        [agrees 0.10 {18999999 200000000}]
} -result {0 0 0}

test tolerance-3 {a repeating value agrees only exactly} -body {
    list [agrees 0.0833... {1 12}] [agrees 0.166... {1 6}] [agrees 0.366... {11 30}] \
        [agrees 0.166... {1667 10000}]
} -result {1 1 1 0}

test tolerance-4 {a blank agrees only with a blank} -body {
    list [agrees "" ""] [agrees "" {0 1}] [agrees 0 ""]
} -result {1 0 0}

# ============================================================================
# Published tables
# ============================================================================

test tables-1 {the fixture holds 10 and 12 rows of six columns} -body {
    list [llength [dict get $published 1]] [llength [dict get $published 2]] \
        [lsort -unique [lmap row [concat [dict get $published 1] [dict get $published 2]] {llength $row}]]
} -result {10 12 6}

test tables-2 {Table 1, every column from the paper form} -body {
    set found [differences $order1 1]
    list [unlisted $found 1] [llength $found]
} -result {{} 0}

test tables-3 {Table 2, every column from the paper form, listed differences only} -body {
    set found [differences $paper 2]
    report $found
    list [unlisted $found 2] [llength $found]
} -result [list {} [llength [listed_for 2]]]

test tables-4 {Table 2 from the delaying form, a1 = 2/5 and g = 1/5} -body {
    set found [differences $delaying 2]
    list [unlisted $found 2] [llength $found]
} -result [list {} [llength [listed_for 2]]]

test tables-5 {an unlisted difference is caught} -body {
    unlisted [list {*}[listed_for 2] {2 {0.9 < V_X < 1} inl 0 0.0001}] 2
} -result {{not listed: 2 {0.9 < V_X < 1} inl 0 0.0001}}

test tables-6 {a listed difference that is gone is caught} -body {
    unlisted [lrange [listed_for 2] 1 end] 2
} -result [list "listed but gone: [lindex [listed_for 2] 0]"]

test tables-7 {a first feedback of +1 or -1 does not give the tables} -body {
    set counts {}
    foreach value {1 -1} {
        lappend counts [llength [differences [model::settings -order 1 -first $value] 1]]
        lappend counts [llength [differences [model::settings -first $value] 2]]
        lappend counts [llength [differences [model::settings -form delaying -first $value] 2]]
    }
    lmap count $counts {expr {$count > 0}}
} -result {1 1 1 1 1 1}

test tables-8 {weights at K = 4 are the published ones} -body {
    model::weights 4
} -result {{2 5} {3 10} {1 5} {1 10}}

# ============================================================================
# Both forms
# ============================================================================

test forms-1 {paper and delaying forms give the same bins for K = 1 to 16} -body {
    set unequal {}
    for {set k 1} {$k <= 16} {incr k} {
        if {[model::bins $paper $k] ne [model::bins $delaying $k]} {
            lappend unequal $k
        }
    }
    set unequal
} -result {}

test forms-2 {the same codes at 200 rational inputs for K = 1 to 16} -body {
    set unequal {}
    for {set i 0} {$i < 200} {incr i} {
        set x [list [expr {2 * $i - 199}] 200]
        for {set k 1} {$k <= 16} {incr k} {
            if {[model::code $paper $k $x] ne [model::code $delaying $k $x]} {
                lappend unequal [list $x $k]
            }
        }
    }
    set unequal
} -result {}

test forms-3 {delaying states are a1 u1 and g u2 at every clock} -body {
    set unequal 0
    for {set i 0} {$i < 200} {incr i} {
        set x [list [expr {2 * $i - 199}] 200]
        foreach clock [model::trace $paper 16 $x] other [model::trace $delaying 16 $x] {
            lassign [lindex $clock 0] u1 u2
            lassign [lindex $other 0] v1 v2
            if {$v1 ne [model::multiply {2 5} $u1] || $v2 ne [model::multiply {1 5} $u2]} {
                incr unequal
            }
        }
    }
    set unequal
} -result 0

test forms-4 {other a1 and g give the same bins} -body {
    expr {[model::bins [model::settings -form delaying -a1 1/3 -g 3/7] 8] eq [model::bins $paper 8]}
} -result 1

test forms-5 {decimal a1 and g are read exactly} -body {
    expr {[model::settings -form delaying -a1 0.4 -g 0.2] eq $delaying}
} -result 1

test forms-6 {a mismatched Cx2 moves the edges} -body {
    lrange [bins_text [model::bins [model::settings -form delaying -cx2 21/100] 4]] 0 1
} -result {{-1 -61/68 0000} {-61/68 -34/41 0001}}

test forms-7 {the nominal capacitor ratios are the defaults} -body {
    expr {[model::settings -form delaying -cs1 2/5 -cu2 1/2 -cx2 1/5 -cd2 1/5] eq $delaying}
} -result 1

# ============================================================================
# Edges
# ============================================================================

# Codes of the bins on both sides of every published edge, just inside each
proc across_edges {settings table} {
    global published nudge
    set wrong {}
    foreach row [dict get $published $table] {
        lassign $row range code
        regexp {^(\S+) < V_X < (\S+)$} $range -> low high
        set inside [list [model::add [model::rational low $low] $nudge] \
            [model::subtract [model::rational high $high] $nudge]]
        foreach x $inside {
            if {[model::code $settings 4 $x] ne $code} {
                lappend wrong [list [model::fraction $x] [model::code $settings 4 $x] $code]
            }
        }
    }
    return $wrong
}

test edges-1 {1/10^9 inside each edge of Table 1} -body {
    across_edges $order1 1
} -result {}

test edges-2 {1/10^9 inside each edge of Table 2, both forms} -body {
    list [across_edges $paper 2] [across_edges $delaying 2]
} -result {{} {}}

test edges-3 {1/10^9 past every edge at K = 8, both forms} -body {
    set wrong {}
    foreach settings [list $order1 $paper $delaying] {
        set bins [model::bins $settings 8]
        foreach below [lrange $bins 0 end-1] above [lrange $bins 1 end] {
            set edge [lindex $below 1]
            if {[model::code $settings 8 [model::subtract $edge $nudge]] ne [lindex $below 2]
                    || [model::code $settings 8 [model::add $edge $nudge]] ne [lindex $above 2]} {
                lappend wrong [model::fraction $edge]
            }
        }
    }
    set wrong
} -result {}

test edges-4 {u = 0 decides 0, so x = 0 takes the code below} -body {
    list [model::code $order1 4 0] [model::code $paper 4 0] [model::code $delaying 4 0]
} -result {0101 0110 0110}

test edges-5 {at each edge of Table 2 the code is that of a neighbour} -body {
    set bins [model::bins $paper 4]
    set wrong {}
    foreach below [lrange $bins 0 end-1] above [lrange $bins 1 end] {
        set code [model::code $paper 4 [lindex $below 1]]
        if {$code ni [list [lindex $below 2] [lindex $above 2]]} {
            lappend wrong [model::fraction [lindex $below 1]]
        }
    }
    set wrong
} -result {}

# ============================================================================
# Options
# ============================================================================

test options-1 {a clip that is never reached changes nothing} -body {
    expr {[model::bins [model::settings -clip 100] 8] eq [model::bins $paper 8]}
} -result 1

test options-2 {a clip at 1/2 leaves two codes} -body {
    bins_text [model::bins [model::settings -clip 1/2] 4]
} -result {{-1 0 0101} {0 1 1010}}

test options-3 {an offset of 1/100 moves the first decision to x = 1/100} -body {
    bins_text [model::bins [model::settings -order 1 -offset 1/100] 1]
} -result {{-1 0.01 0} {0.01 1 1}}

test options-4 {a gain of 10 leaks u1 by 9/10, so the edge is 1 / (1 + 9/10)} -body {
    bins_text [model::bins [model::settings -order 1 -gain 10] 2]
} -result {{-1 -10/19 00} {-10/19 0 01} {0 10/19 10} {10/19 1 11}}

test options-5 {a large gain keeps the codes of Table 2} -body {
    set leaky [model::bins [model::settings -gain 1000000] 4]
    set ideal [model::bins $paper 4]
    set far 0
    foreach bin $leaky other $ideal {
        set shift [model::double [model::subtract [lindex $bin 1] [lindex $other 1]]]
        if {abs($shift) > 1e-4} {
            incr far
        }
    }
    list [lmap bin $leaky {lindex $bin 2}] $far
} -result {{0000 0001 0010 0100 0101 0110 1001 1010 1011 1101 1110 1111} 0}

# ============================================================================
# Floating-point loop
# ============================================================================

test float-1 {x = 1/2 by hand: code 1011, peaks 1.5 and 2} -body {
    set run [model::simulate $delaying {0.5 0.5 0.5 0.5}]
    list [dict get $run bits] [format %.6f [dict get $run u1]] [format %.6f [dict get $run u2]]
} -result {{1 0 1 1} 1.500000 2.000000}

test float-2 {x = -1/2 by hand: code 0100, peaks from negative states} -body {
    set run [model::simulate $delaying {-0.5 -0.5 -0.5 -0.5}]
    list [dict get $run bits] [format %.6f [dict get $run u1]] [format %.6f [dict get $run u2]]
} -result {{0 1 0 0} 1.500000 2.000000}

# Bits of a DC run against the exact code at the middle of every bin
proc middles_agree {settings k} {
    set wrong {}
    foreach bin [model::bins $settings $k] {
        lassign $bin low high code
        set x [model::middle $low $high]
        set bits [join [dict get [model::simulate $settings [lrepeat $k [model::double $x]]] bits] ""]
        if {$bits ne $code} {
            lappend wrong [list [model::fraction $x] $bits $code]
        }
    }
    return $wrong
}

test float-3 {bits equal the exact codes at every bin middle, K = 8} -body {
    middles_agree $delaying 8
} -result {}

test float-4 {the same with gain, offset and clip set} -body {
    middles_agree [model::settings -form delaying -gain 100 -offset 1/50 -clip 3/5] 8
} -result {}

test float-5 {a clip holds the peaks} -body {
    set run [model::simulate [model::settings -form delaying -clip 0.3] [model::sine 0.9 3 64]]
    list [format %.3f [dict get $run u1]] [format %.3f [dict get $run u2]]
} -result {0.750 1.500}

test float-6 {sine and sequence helpers} -body {
    set sine [model::sine 0.5 1 4]
    list [llength $sine] [format %.6f [lindex $sine 1]] [format %.6f [lindex $sine 3]] \
        [model::sequence {apply {{k} {expr {$k / 10.0}}}} 3]
} -result {4 0.500000 -0.500000 {0.0 0.1 0.2}}

# At x = 0 the first v2 is exactly 0. With Cx2 = C2 and an offset of 1/4
# the first v2 at x = 1/4 is exactly 1/4 as well.
test float-7 {a state equal to the offset decides 0, as in the exact model} -body {
    set offset [model::settings -form delaying -cx2 1 -offset 1/4]
    list [join [dict get [model::simulate $delaying {0 0 0 0}] bits] ""] [model::code $delaying 4 0] \
        [join [dict get [model::simulate $offset {0.25 0.25 0.25 0.25}] bits] ""] [model::code $offset 4 1/4]
} -result {0110 0110 0111 0111}

# The exact loop repeats 0110 at x = 0. The fifth v2 is 0 again, but the
# floating-point loop holds 5.6e-17 there and decides 1, which is the code
# of neither bin next to x = 0 (01100110 below, 10011001 above).
test float-8 {known miss, a later tie at x = 0 is decided by rounding} -body {
    list [join [dict get [model::simulate $delaying [lrepeat 8 0]] bits] ""] [model::code $delaying 8 0]
} -result {01101001 01100110}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test arguments-1 {order 0 fails} -body {
    model::settings -order 0
} -returnCodes error -result {order: 0 must be 1 or 2}

test arguments-2 {order 3 is not supported} -body {
    model::settings -order 3
} -returnCodes error -result {order: 3 is not supported, the model has orders 1 and 2}

test arguments-3 {a garbled order fails} -body {
    model::settings -order two
} -returnCodes error -result {order: 'two' is not a whole number}

test arguments-4 {K = 0 fails} -body {
    model::bins $paper 0
} -returnCodes error -result {K: 0 must be at least 1}

test arguments-5 {K = 1 passes} -body {
    bins_text [model::bins $paper 1]
} -result {{-1 0 0} {0 1 1}}

test arguments-6 {a K that is not whole fails} -body {
    model::code $paper 4.5 0
} -returnCodes error -result {K: '4.5' is not a whole number}

test arguments-7 {K past the longest walk fails} -body {
    model::bins $paper 65
} -returnCodes error -result {K: 65 is above 64, the longest exact walk}

test arguments-8 {a non-numeric input fails} -body {
    model::code $paper 4 abc
} -returnCodes error -result {x: 'abc' is not a number}

test arguments-9 {inputs of 1 and -1 are outside (-1, 1)} -body {
    lmap x {1 -1 1.5} {
        catch {model::code $paper 4 $x} message
        set message
    }
} -result {{x: 1 is not inside (-1, 1)} {x: -1 is not inside (-1, 1)} {x: 1.5 is not inside (-1, 1)}}

test arguments-10 {inputs 1/10^9 inside the ends pass} -body {
    list [model::code $paper 4 [model::subtract {1 1} $nudge]] \
        [model::code $paper 4 [model::add {-1 1} $nudge]]
} -result {1111 0000}

test arguments-11 {the delaying form is second order only} -body {
    model::settings -form delaying -order 1
} -returnCodes error -result {order: the delaying form is second order only, not order 1}

test arguments-12 {a first feedback other than 0, 1 or -1 fails} -body {
    model::settings -first 2
} -returnCodes error -result {first: '2' must be 0, 1 or -1}

test arguments-13 {a gain of 1 fails, just above 1 passes} -body {
    list [catch {model::settings -gain 1} message] $message \
        [dict get [model::settings -gain 1.000001] gain]
} -result {1 {gain: 1 must be above 1} {1000001 1000000}}

test arguments-14 {a1, g and clip must be above 0} -body {
    lmap option {-a1 -g -clip -cd2} {
        catch {model::settings $option 0} message
        set message
    }
} -result {{a1: 0 must be above 0} {g: 0 must be above 0} {clip: 0 must be above 0} {cd2: 0 must be above 0}}

test arguments-15 {an unknown option or a missing value fails} -body {
    list [catch {model::settings -order} message1] $message1 \
        [catch {model::settings -k 4} message2] $message2
} -result {1 {settings: option '-order' has no value} 1 {settings: unknown option '-k'}}

test arguments-16 {the float loop refuses garbled inputs} -body {
    lmap inputs {{0.1 abc} {0.1 1.0} {} {0.1 NaN}} {
        catch {model::simulate $delaying $inputs} message
        set message
    }
} -result {{x: input 1, 'abc', is not a number inside (-1, 1)} {x: input 1, '1.0', is not a number inside (-1, 1)} {simulate: no inputs} {x: input 1, 'NaN', is not a number inside (-1, 1)}}

test arguments-17 {the float loop runs the delaying form only} -body {
    model::simulate $paper {0.1}
} -returnCodes error -result {simulate: runs the delaying form, not -form paper}

# ============================================================================
# Table writer
# ============================================================================

# Exit code and output, stderr included
proc tables {args} {
    global root
    set code [catch {exec tclsh [file join $root model tables.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Lines with runs of spaces made single
proc squeezed {output} {
    lmap line [split $output \n] {regsub -all { +} $line " "}
}

test writer-1 {both tables by default, K = 4} -body {
    lassign [tables] code output
    set lines [squeezed $output]
    list $code \
        [expr {"-0.75 < V_X < -2/3 0001 0.0833 0.1042 -0.8 -0.0917" in $lines}] \
        [expr {"-0.3 < V_X < -1/6 0101 0.1333 0.0467 -0.2 0.0333" in $lines}] \
        [expr {"0.9 < V_X < 1 1111 1 0" in $lines}] \
        [llength [lsearch -all -regexp $lines {^\S+ < V_X < }]]
} -result {0 1 1 1 22}

test writer-2 {one order at another K prints the ramp weights} -body {
    lassign [tables --order 1 --k 2] code output
    set lines [squeezed $output]
    list $code [lindex $lines 0] [lindex $lines 2] \
        [llength [lsearch -all -regexp $lines {^\S+ < V_X < }]]
} -result {0 {Order 1, K = 2} { 2/3 1/3} 4}

test writer-3 {order 3, K = 0 and a garbled K fail} -body {
    list [tables --order 3] [tables --k 0] [tables --k four]
} -result {{1 {tables.tcl: order: 3 is not supported, the model has orders 1 and 2}} {1 {tables.tcl: K: 0 must be at least 1}} {1 {tables.tcl: K: 'four' is not a whole number}}}

test writer-4 {an unknown argument or a missing value fails} -body {
    list [tables --form paper] [tables --order]
} -result {{1 {tables.tcl: unknown argument '--form'}} {1 {tables.tcl: --order: missing value}}}

cleanupTests
