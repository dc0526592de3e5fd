# ----------------------------------------------------------------------------
# model.tcl : behavioural loop model of the modulator
# ----------------------------------------------------------------------------

namespace eval model {
    variable pi [expr {acos(-1)}]

    # Longest exact walk. The second-order loop has about 17,000 code bins
    # at K = 64, which take some 8 s to walk in the paper form.
    variable largest_k 64
}

# ============================================================================
# Rational numbers
# ============================================================================

# A rational is a list {numerator denominator} of Tcl integers, reduced by
# the gcd and with a positive denominator. Integers grow without bound.

proc model::ratio {numerator denominator} {
    if {$denominator == 0} {
        error "ratio: zero denominator"
    }
    if {$denominator < 0} {
        set numerator [expr {-$numerator}]
        set denominator [expr {-$denominator}]
    }
    set a [expr {abs($numerator)}]
    set b $denominator
    while {$b != 0} {
        set rest [expr {$a % $b}]
        set a $b
        set b $rest
    }
    return [list [expr {$numerator / $a}] [expr {$denominator / $a}]]
}

proc model::add {p q} {
    lassign $p n1 d1
    lassign $q n2 d2
    if {$d1 == $d2} {
        return [ratio [expr {$n1 + $n2}] $d1]
    }
    return [ratio [expr {$n1 * $d2 + $n2 * $d1}] [expr {$d1 * $d2}]]
}

proc model::subtract {p q} {
    lassign $q n2 d2
    return [add $p [list [expr {-$n2}] $d2]]
}

proc model::multiply {p q} {
    lassign $p n1 d1
    lassign $q n2 d2
    return [ratio [expr {$n1 * $n2}] [expr {$d1 * $d2}]]
}

proc model::divide {p q} {
    lassign $p n1 d1
    lassign $q n2 d2
    if {$n2 == 0} {
        error "divide: division by zero"
    }
    return [ratio [expr {$n1 * $d2}] [expr {$d1 * $n2}]]
}

# -1, 0 or 1 as p is below, equal to or above q
proc model::compare {p q} {
    lassign $p n1 d1
    lassign $q n2 d2
    set difference [expr {$n1 * $d2 - $n2 * $d1}]
    return [expr {($difference > 0) - ($difference < 0)}]
}

proc model::double {p} {
    lassign $p n d
    return [expr {double($n) / double($d)}]
}

proc model::middle {low high} {
    return [multiply [add $low $high] {1 2}]
}

proc model::negate {p} {
    return [list [expr {-[lindex $p 0]}] [lindex $p 1]]
}

# Digits without leading zeros, which Tcl would read as octal
proc model::digits {text} {
    set text [string trimleft $text 0]
    return [expr {$text eq "" ? 0 : $text}]
}

# Rational from an integer, a decimal (exponent allowed), n/d or a pair
proc model::rational {name value} {
    if {[llength $value] == 2 && [string is entier -strict [lindex $value 0]]
            && [string is entier -strict [lindex $value 1]]} {
        if {[lindex $value 1] <= 0} {
            error "$name: '$value' has a denominator that is not above 0"
        }
        return [ratio {*}$value]
    }
    if {[regexp {^([+-]?)(\d+)/(\d+)$} $value -> sign numerator denominator]} {
        set denominator [digits $denominator]
        if {$denominator == 0} {
            error "$name: '$value' has a zero denominator"
        }
        return [ratio $sign[digits $numerator] $denominator]
    }
    set pattern {^([+-]?)(\d*)(?:\.(\d*))?(?:[eE]([+-]?)(\d+))?$}
    if {![regexp $pattern $value -> sign whole fraction exponent_sign exponent]
            || "$whole$fraction" eq ""} {
        error "$name: '$value' is not a number"
    }

    # Exponents are held to 300 so that a garbled value cannot ask for a
    # power of ten with millions of digits.
    set exponent [digits $exponent]
    if {[string length $exponent] > 3 || $exponent > 300} {
        error "$name: '$value' is out of range"
    }
    if {$exponent_sign eq "-"} {
        set exponent [expr {-$exponent}]
    }
    set mantissa $sign[digits $whole$fraction]
    set shift [expr {$exponent - [string length $fraction]}]
    if {$shift >= 0} {
        return [ratio [expr {$mantissa * 10 ** $shift}] 1]
    }
    return [ratio $mantissa [expr {10 ** -$shift}]]
}

# ============================================================================
# Text of rationals
# ============================================================================

# Decimal places of an exact decimal, or -1 when the denominator has a
# prime factor other than 2 and 5
proc model::places {p} {
    set d [lindex $p 1]
    set twos 0
    set fives 0
    while {$d % 2 == 0} {
        set d [expr {$d / 2}]
        incr twos
    }
    while {$d % 5 == 0} {
        set d [expr {$d / 5}]
        incr fives
    }
    if {$d != 1} {
        return -1
    }
    return [expr {max($twos, $fives)}]
}

# Rounded to the given places, halves away from zero
proc model::decimal {p {places 4}} {
    lassign $p n d
    set scale [expr {10 ** $places}]
    set units [expr {(2 * abs($n) * $scale + $d) / (2 * $d)}]
    set sign [expr {$n < 0 && $units > 0 ? "-" : ""}]
    if {$places == 0} {
        return $sign$units
    }
    set digits [string repeat 0 [expr {max(0, $places + 1 - [string length $units])}]]$units
    return "$sign[string range $digits 0 end-$places].[string range $digits end-[expr {$places - 1}] end]"
}

# Exact decimal up to the given places, else rounded to them
proc model::number {p {places 4}} {
    set exact [model::places $p]
    if {$exact < 0 || $exact > $places} {
        return [decimal $p $places]
    }
    return [decimal $p $exact]
}

# Short decimal (three places at most), else n/d
proc model::fraction {p} {
    set exact [model::places $p]
    if {$exact < 0 || $exact > 3} {
        return [join $p /]
    }
    return [decimal $p $exact]
}

# ============================================================================
# Arguments
# ============================================================================

proc model::whole {name value} {
    if {![regexp {^\s*([+-]?)(\d+)\s*$} $value -> sign digits]} {
        error "$name: '$value' is not a whole number"
    }
    set value $sign[digits $digits]
    return [expr {$value + 0}]
}

proc model::order {value} {
    set order [whole order $value]
    if {$order < 1} {
        error "order: $order must be 1 or 2"
    }
    if {$order > 2} {
        error "order: $order is not supported, the model has orders 1 and 2"
    }
    return $order
}

proc model::cycles {value} {
    variable largest_k
    set k [whole K $value]
    if {$k < 1} {
        error "K: $k must be at least 1"
    }
    if {$k > $largest_k} {
        error "K: $k is above $largest_k, the longest exact walk"
    }
    return $k
}

# Input in reference units, strictly inside (-1, 1)
proc model::input {value} {
    set x [rational x $value]
    if {[compare $x {-1 1}] <= 0 || [compare $x {1 1}] >= 0} {
        error "x: [fraction $x] is not inside (-1, 1)"
    }
    return $x
}

proc model::positive {name value} {
    set r [rational $name $value]
    if {[lindex $r 0] <= 0} {
        error "$name: [fraction $r] must be above 0"
    }
    return $r
}

# Loop settings as a dict of rationals. Capacitor ratios left out follow
# from a1 and g as in the delaying form: cs1 = a1, cu2 = g / a1,
# cx2 = g and cd2 = g, each relative to its feedback capacitor.
proc model::settings {args} {
    set given [dict create form paper order 2 a1 2/5 g 1/5 \
        cs1 "" cu2 "" cx2 "" cd2 "" first 0 gain "" offset 0 clip ""]
    if {[llength $args] % 2} {
        error "settings: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $given $name]} {
            error "settings: unknown option '$option'"
        }
        dict set given $name $value
    }

    dict with given {}
    if {$form ni {paper delaying}} {
        error "form: '$form' must be paper or delaying"
    }
    set order [model::order $order]
    if {$form eq "delaying" && $order != 2} {
        error "order: the delaying form is second order only, not order $order"
    }
    set a1 [positive a1 $a1]
    set g [positive g $g]
    set defaults [list cs1 $a1 cu2 [divide $g $a1] cx2 $g cd2 $g]
    foreach name {cs1 cu2 cx2 cd2} {
        if {[set $name] eq ""} {
            set $name [dict get $defaults $name]
        } else {
            set $name [positive $name [set $name]]
        }
    }
    if {$first ni {0 1 -1 +1}} {
        error "first: '$first' must be 0, 1 or -1"
    }
    if {$gain ne ""} {
        set gain [rational gain $gain]
        if {[compare $gain {1 1}] <= 0} {
            error "gain: [fraction $gain] must be above 1"
        }
    }
    set offset [rational offset $offset]
    if {$clip ne ""} {
        set clip [positive clip $clip]
    }
    return [dict create form $form order $order a1 $a1 g $g \
        cs1 $cs1 cu2 $cu2 cx2 $cx2 cd2 $cd2 first [expr {$first + 0}] \
        gain $gain offset $offset clip $clip]
}

# ============================================================================
# Affine states
# ============================================================================

# A state is a + b x, held as the pair of rationals {a b}. A fixed input
# is a plain number {x 0}, and then no decision ever splits.

proc model::sum {args} {
    set a {0 1}
    set b {0 1}
    foreach term $args {
        set a [add $a [lindex $term 0]]
        set b [add $b [lindex $term 1]]
    }
    return [list $a $b]
}

proc model::scale {r v} {
    if {$r eq {1 1}} {
        return $v
    }
    return [list [multiply $r [lindex $v 0]] [multiply $r [lindex $v 1]]]
}

proc model::constant {r} {
    return [list $r {0 1}]
}

proc model::at {v x} {
    return [add [lindex $v 0] [multiply [lindex $v 1] $x]]
}

# Input where v equals level, when it lies strictly inside (low, high)
proc model::crossing {v level low high} {
    lassign $v a b
    if {[lindex $b 0] == 0} {
        return ""
    }
    set x [divide [subtract $level $a] $b]
    if {[compare $x $low] > 0 && [compare $x $high] < 0} {
        return $x
    }
    return ""
}

# ============================================================================
# Loop, exact
# ============================================================================

# Comparator and clipping steps. A crossing inside the interval stops the
# cycle at once: return -level 2 hands {split x} to the caller of cycle,
# which then walks both halves from the start of the same cycle.

proc model::limit {v clip low high middle} {
    if {$clip eq ""} {
        return $v
    }
    set splits {}
    foreach level [list $clip [negate $clip]] {
        set x [crossing $v $level $low $high]
        if {$x ne ""} {
            lappend splits $x
        }
    }
    if {[llength $splits] == 2 && [compare [lindex $splits 1] [lindex $splits 0]] < 0} {
        set splits [lreverse $splits]
    }
    if {[llength $splits]} {
        return -level 2 [list split [lindex $splits 0]]
    }

    set value [at $v $middle]
    if {[compare $value $clip] > 0} {
        return [constant $clip]
    }
    if {[compare $value [negate $clip]] < 0} {
        return [constant [negate $clip]]
    }
    return $v
}

# The comparator decides v > offset, so v = offset gives a 0
proc model::decide {v offset low high middle} {
    set x [crossing $v $offset $low $high]
    if {$x ne ""} {
        return -level 2 [list split $x]
    }
    return [expr {[compare [at $v $middle] $offset] > 0}]
}

# One clock. Returns {split x}, or {step states bit}.
#   paper      u1 = p u1 + x - y,  u2 = p u2 + u1 - y,  compares the last
#   delaying   v2 = p v2 + cu2 v1 + cx2 x - (cx2 + cd2) y,
#              v1 = p v1 + cs1 (x - y),  compares v2
# with y the previous feedback and p = 1 - 1/A the leakage of an integrator
# whose OTA has a finite DC gain A (p = 1 without -gain).
proc model::cycle {settings input states y low high middle} {
    dict with settings {}
    set p {1 1}
    if {$gain ne ""} {
        set p [subtract {1 1} [divide {1 1} $gain]]
    }
    set feedback [constant [list [expr {-$y}] 1]]

    if {$form eq "paper"} {
        set u1 [limit [sum [scale $p [lindex $states 0]] $input $feedback] $clip $low $high $middle]
        set next [list $u1]
        if {$order == 2} {
            set u2 [sum [scale $p [lindex $states 1]] $u1 $feedback]
            lappend next [limit $u2 $clip $low $high $middle]
        }
    } else {
        lassign $states v1 v2
        set v2 [sum [scale $p $v2] [scale $cu2 $v1] [scale $cx2 $input] \
            [scale [add $cx2 $cd2] $feedback]]
        set v1 [sum [scale $p $v1] [scale $cs1 [sum $input $feedback]]]
        set next [list [limit $v1 $clip $low $high $middle] [limit $v2 $clip $low $high $middle]]
    }

    set bit [decide [lindex $next end] $offset $low $high $middle]
    return [list step $next $bit]
}

proc model::branch {settings last input low high k states y code} {
    set middle [middle $low $high]
    while {$k <= $last} {
        set result [cycle $settings $input $states $y $low $high $middle]
        if {[lindex $result 0] eq "split"} {
            set x [lindex $result 1]
            return [list \
                {*}[branch $settings $last $input $low $x $k $states $y $code] \
                {*}[branch $settings $last $input $x $high $k $states $y $code]]
        }
        lassign $result -> states bit
        append code $bit
        set y [expr {$bit ? 1 : -1}]
        incr k
    }
    return [list [list $low $high $code]]
}

proc model::start {settings} {
    set zero [constant {0 1}]
    return [lrepeat [expr {[dict get $settings form] eq "paper" ? [dict get $settings order] : 2}] $zero]
}

# Every code bin over (-1, 1) with its exact edges, as {low high code}
proc model::bins {settings k} {
    set k [cycles $k]
    set input [list {0 1} {1 1}]
    set walked [branch $settings $k $input {-1 1} {1 1} 1 [start $settings] \
        [dict get $settings first] ""]

    # Clipping splits without a change of code, so neighbours may match
    set bins {}
    foreach bin $walked {
        lassign $bin low high code
        if {[llength $bins] && [lindex $bins end 2] eq $code} {
            lset bins end 1 $high
        } else {
            lappend bins $bin
        }
    }
    return $bins
}

# States and decision of each clock at a fixed input, as {states bit}
proc model::trace {settings k x} {
    set k [cycles $k]
    set x [input $x]
    set input [constant $x]
    set states [start $settings]
    set y [dict get $settings first]
    set clocks {}
    for {set i 1} {$i <= $k} {incr i} {
        lassign [cycle $settings $input $states $y {-1 1} {1 1} $x] -> states bit
        lappend clocks [list [lmap v $states {lindex $v 0}] $bit]
        set y [expr {$bit ? 1 : -1}]
    }
    return $clocks
}

proc model::code {settings k x} {
    return [join [lmap clock [trace $settings $k $x] {lindex $clock 1}] ""]
}

# ============================================================================
# Transfer table
# ============================================================================

# Weights of the output code. At K = 4 they are 0.4, 0.3, 0.2 and 0.1, as
# published. Other K take the same falling ramp 2 (K + 1 - i) / (K (K + 1)),
# which also sums to 1.
proc model::weights {k} {
    set k [cycles $k]
    set weights {}
    for {set i 1} {$i <= $k} {incr i} {
        lappend weights [ratio [expr {2 * ($k + 1 - $i)}] [expr {$k * ($k + 1)}]]
    }
    return $weights
}

# Table rows as dicts of rationals, with "" for a blank cell.
#
# The nonlinearity columns of Tables 1 and 2 of "Metrological modelling of
# sigma-delta ADC", section 2.2, are reproduced by these definitions.
# Q is the mean width of the interior bins, the two end bins left out
# (1.5 / 8 = 0.1875 in Table 1, 1.8 / 10 = 0.18 in Table 2). A mean over all
# bins (0.2 in Table 1) gives 0.12 for the first interior bin, not 0.10.
# DNL is Q minus the width, so a narrow bin has a positive DNL. INL is the
# output code minus the middle of the bin. The end bins run on past the
# ends of the range into overload, so as printed they have no width
# and no DNL, and their INL is taken against the end of the range, which
# gives the printed 0 because the weights sum to 1.
proc model::table {settings k} {
    set bins [bins $settings $k]
    set weights [weights $k]
    set count [llength $bins]

    set quantum ""
    if {$count > 2} {
        set span [subtract [lindex $bins end 0] [lindex $bins 0 1]]
        set quantum [divide $span [list [expr {$count - 2}] 1]]
    }

    set rows {}
    set index 0
    foreach bin $bins {
        lassign $bin low high code
        set width [subtract $high $low]
        set output {0 1}
        foreach bit [split $code ""] weight $weights {
            if {$bit} {
                set output [add $output $weight]
            } else {
                set output [subtract $output $weight]
            }
        }
        if {$index == 0} {
            set width ""
            set dnl ""
            set inl [subtract $output $low]
        } elseif {$index == $count - 1} {
            set width ""
            set dnl ""
            set inl [subtract $output $high]
        } else {
            set dnl [subtract $quantum $width]
            set inl [subtract $output [middle $low $high]]
        }
        lappend rows [dict create low $low high $high code $code width $width \
            dnl $dnl output $output inl $inl]
        incr index
    }
    return [dict create quantum $quantum weights $weights rows $rows]
}

# ============================================================================
# Loop, floating point
# ============================================================================

# Delaying form over a list of inputs. Peaks are in reference units,
# |v1| / a1 and |v2| / g, taken after clipping.
proc model::simulate {settings inputs} {
    if {[dict get $settings form] ne "delaying"} {
        error "simulate: runs the delaying form, not -form [dict get $settings form]"
    }
    if {![llength $inputs]} {
        error "simulate: no inputs"
    }
    set index 0
    foreach x $inputs {
        if {![string is double -strict $x] || !($x > -1 && $x < 1)} {
            error "x: input $index, '$x', is not a number inside (-1, 1)"
        }
        incr index
    }

    foreach name {a1 g cs1 cu2 cx2 cd2 offset} {
        set $name [double [dict get $settings $name]]
    }
    set dac [expr {$cx2 + $cd2}]
    set gain [dict get $settings gain]
    set p [expr {$gain eq "" ? 1.0 : 1.0 - 1.0 / [double $gain]}]
    set clip [dict get $settings clip]
    set clipped [expr {$clip ne ""}]
    set clip [expr {$clipped ? [double $clip] : 0.0}]
    set y [expr {double([dict get $settings first])}]

    set v1 0.0
    set v2 0.0
    set peak1 0.0
    set peak2 0.0
    set bits {}
    foreach x $inputs {
        set v2 [expr {$p * $v2 + $cu2 * $v1 + $cx2 * $x - $dac * $y}]
        set v1 [expr {$p * $v1 + $cs1 * ($x - $y)}]
        if {$clipped} {
            set v1 [expr {min(max($v1, -$clip), $clip)}]
            set v2 [expr {min(max($v2, -$clip), $clip)}]
        }
        if {abs($v1) > $peak1} {set peak1 [expr {abs($v1)}]}
        if {abs($v2) > $peak2} {set peak2 [expr {abs($v2)}]}
        if {$v2 > $offset} {
            lappend bits 1
            set y 1.0
        } else {
            lappend bits 0
            set y -1.0
        }
    }
    return [dict create bits $bits u1 [expr {$peak1 / $a1}] u2 [expr {$peak2 / $g}]]
}

# Inputs from a command prefix called with k = 0 .. count - 1
proc model::sequence {command count} {
    set count [whole count $count]
    set inputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend inputs [{*}$command $k]
    }
    return $inputs
}

# Sine of the given amplitude with a whole number of cycles in period
# clocks, written for length clocks (period unless given) and zero at the
# clock start
proc model::sine {amplitude cycles period {length ""} {start 0}} {
    variable pi
    set period [whole period $period]
    set cycles [whole cycles $cycles]
    set length [expr {$length eq "" ? $period : [whole length $length]}]
    set start [whole start $start]
    if {![string is double -strict $amplitude] || !($amplitude > -1 && $amplitude < 1)} {
        error "amplitude: '$amplitude' is not a number inside (-1, 1)"
    }
    set step [expr {2.0 * $pi * $cycles / $period}]
    set inputs {}
    for {set k 0} {$k < $length} {incr k} {
        lappend inputs [expr {$amplitude * sin($step * ($k - $start))}]
    }
    return $inputs
}

# ============================================================================
# DOUT timing
# ============================================================================

# DOUT after each rising CLK edge once RST has fallen, for a DC input.
# Decision b[k] is latched at the start of phase 1 of clock k + 1 and the
# DOUT register takes the latch output one edge later, so edge e shows the
# decision of edge e - 1. When RST falls while CLK is low, or the internal
# reset is held to the next rising edge, the first latch sees the reset
# state. When RST falls while CLK is high and nothing holds it, the phase 2
# that follows integrates at once, and the first latch already sees u2[1].
proc model::dout {settings k x release hold} {
    set k [cycles $k]
    if {$release ni {low high}} {
        error "release: '$release' must be low or high"
    }
    if {$hold ni {0 1}} {
        error "hold: '$hold' must be 0 or 1"
    }
    set bits [split [code $settings [expr {$k + 2}] $x] ""]
    set reset [expr {[compare {0 1} [dict get $settings offset]] > 0 ? 1 : 0}]

    if {$release eq "low" || $hold} {
        set latched [list $reset {*}$bits]
    } else {
        set latched $bits
    }
    set edges [list 0]
    for {set edge 2} {$edge <= $k + 2} {incr edge} {
        lappend edges [lindex $latched [expr {$edge - 2}]]
    }
    return $edges
}

# The code a user reads, discarding the first decision after reset
proc model::read_code {edges k} {
    set k [cycles $k]
    if {[llength $edges] < $k + 2} {
        error "read: [llength $edges] edges hold no $k-bit code, which needs [expr {$k + 2}]"
    }
    return [join [lrange $edges 2 [expr {$k + 1}]] ""]
}

# ============================================================================
# Figures of fft.py
# ============================================================================

# Every line must read "name = value", and both SNDR and SNR must be there
proc model::fft_figures {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "fft.py: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    foreach name {sndr_db snr_db} {
        if {![dict exists $figures $name]
            || ![string is double -strict [dict get $figures $name]]
            || [string match -nocase *n* [dict get $figures $name]]} {
            error "fft.py: no number for $name in its output"
        }
    }
    return $figures
}
