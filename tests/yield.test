# ----------------------------------------------------------------------------
# yield.test : breaking offsets and code yield of the loop
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root model yield.tcl]

set yield_script [file join $root model yield.tcl]
set codes_script [file join $root model codes.tcl]
set delaying     [model::settings -form delaying]
set loop         [yield::loop $delaying 0.6]
set table        [yield::table $delaying $loop]
set breaks       [dict create]
foreach name {ota1 ota2 comp} {
    dict set breaks $name [yield::breaks $loop $table $name]
}

# Exit code and output, stderr included
proc yield_status {args} {
    global yield_script
    set code [catch {exec tclsh $yield_script {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Exit code, and whether the output is one "yield:" line and nothing else
proc refused {args} {
    lassign [yield_status {*}$args] code output
    list $code [regexp {^yield: [^\n]+$} $output]
}

# Whether every code is right with one offset alone at scale times its
# breaking value of the given sign
proc right_at {name sign scale} {
    global loop table
    set value [lindex [dict get [yield::breaks $loop $table $name] $sign] 0]
    set value [expr {($sign eq "-" ? -1 : 1) * $scale * $value}]
    yield::right $loop $table {*}[yield::alone $name $value]
}

proc fraction {counts dies} {
    expr {double([dict get $counts all]) / $dies}
}

# ============================================================================
# Breaking offsets
# ============================================================================

test yield-1 {zero sigmas give every code right on every die} -body {
    yield::monte_carlo $loop $table $breaks {ota1 0.0 ota2 0.0 comp 0.0} 20 20261224
} -result {all 20 ota1 20 ota2 20 comp 20}

# The Monte Carlo counts an offset alone from its breaking value; here the
# same offsets are simulated, die by die, on both sides of every break
test yield-18 {an offset alone holds exactly when the simulation reads every code} -body {
    set wrong {}
    foreach name {ota1 ota2 comp} {
        foreach sign {+ -} {
            set value [lindex [dict get $breaks $name $sign] 0]
            foreach scale {0.5 0.99 1.01 1.5 3} {
                set offset [expr {($sign eq "-" ? -1 : 1) * $scale * $value}]
                set simulated [yield::right $loop $table {*}[yield::alone $name $offset]]
                if {$simulated != [yield::holds [dict get $breaks $name] $offset]} {
                    lappend wrong "$name $offset"
                }
            }
        }
    }
    set wrong
} -result {}

test yield-2 {each offset just past its break fails a code, just under it does not} -body {
    set wrong {}
    foreach name {ota1 ota2 comp} {
        foreach sign {+ -} {
            if {[right_at $name $sign 1.001] || ![right_at $name $sign 0.999]} {
                lappend wrong $name$sign
            }
        }
    }
    set wrong
} -result {}

test yield-3 {the comparator breaks at the least comparator input of codes.tcl} -body {
    set least {}
    foreach line [split [exec tclsh $codes_script] \n] {
        if {[string is integer -strict [lindex $line 0]]} {
            lappend least [lindex $line 6]
        }
    }
    set value [lindex [yield::least [yield::breaks $loop $table comp]] 0]
    expr {[format %.3f [expr {$value * 1e3}]] eq [format %.3f [tcl::mathfunc::min {*}$least]]}
} -result 1

# Bin 6 at x = 1/12, with 2 mV of OTA 2 offset, under its break
test yield-4 {an OTA 2 offset reaches U2 as (1 + 0.9 k) e2 by hand} -body {
    set x [dict get [lindex $table 6] x]
    set clean [yield::charge $loop $x 0.0 0.0 0.0]
    set offset [yield::charge $loop $x 0.0 2e-3 0.0]
    lmap a $clean b $offset {
        format %.6f [expr {([lindex $b 1] - [lindex $a 1]) / 2e-3}]
    }
} -result {1.900000 2.800000 3.700000 4.600000}

test yield-5 {OTA 2 breaks a code before OTA 1} -body {
    set ota1 [lindex [yield::least [yield::breaks $loop $table ota1]] 0]
    set ota2 [lindex [yield::least [yield::breaks $loop $table ota2]] 0]
    expr {$ota2 < $ota1}
} -result 1

# ============================================================================
# Monte Carlo
# ============================================================================

test yield-6 {the same seed gives the same yield} -body {
    set sigmas {ota1 3.1e-3 ota2 3.1e-3 comp 1.4e-3}
    expr {[yield::monte_carlo $loop $table $breaks $sigmas 300 7]
          eq [yield::monte_carlo $loop $table $breaks $sigmas 300 7]}
} -result 1

test yield-7 {another seed runs to a fraction} -body {
    set sigmas {ota1 3.1e-3 ota2 3.1e-3 comp 1.4e-3}
    set first [fraction [yield::monte_carlo $loop $table $breaks $sigmas 300 7] 300]
    set second [fraction [yield::monte_carlo $loop $table $breaks $sigmas 300 8] 300]
    expr {$first >= 0 && $first <= 1 && $second >= 0 && $second <= 1}
} -result 1

test yield-8 {the yield falls further when OTA 2 carries the larger offset} -body {
    set first [fraction [yield::monte_carlo $loop $table $breaks {ota1 6e-3 ota2 1e-3 comp 0.0} 400 7] 400]
    set second [fraction [yield::monte_carlo $loop $table $breaks {ota1 1e-3 ota2 6e-3 comp 0.0} 400 7] 400]
    expr {$second < $first}
} -result 1

test yield-9 {the report ends with the figures by name} -body {
    lassign [yield_status --dies 20] code output
    set lines [lrange [split [string trimright $output] \n] end-3 end]
    list $code [lmap line $lines {regexp {^\w+ = [0-9]+\.[0-9]+$} $line}]
} -result {0 {1 1 1 1}}

# ============================================================================
# Arguments
# ============================================================================

test yield-10 {a sigma that is not a number is refused} -body {
    refused --sigma-ota1 abc
} -result {1 1}

test yield-11 {a negative sigma is refused} -body {
    refused --sigma-ota2 -1
} -result {1 1}

test yield-12 {an empty sigma is refused} -body {
    refused --sigma-comp ""
} -result {1 1}

test yield-13 {a sigma of nan is refused} -body {
    refused --sigma-ota1 nan
} -result {1 1}

test yield-14 {a sigma of inf is refused} -body {
    refused --sigma-ota2 inf
} -result {1 1}

test yield-15 {a sigma without its value is refused} -body {
    yield_status --sigma-comp
} -result {1 {yield: --sigma-comp: missing value}}

test yield-16 {an unknown argument is refused} -body {
    yield_status --sigma-ota3 1
} -result {1 {yield: unknown argument '--sigma-ota3'}}

test yield-17 {no dies is refused} -body {
    refused --dies 0
} -result {1 1}

cleanupTests
