# ----------------------------------------------------------------------------
# logic.test : inverter, NAND2 and NOR2 generator
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Exit code and output of a Magic script run on the folder outdir
proc magic_script {script outdir} {
    global magicrc env
    set env(ENAMEL_OUT) $outdir
    set code [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    } output options]
    unset env(ENAMEL_OUT)
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc outline {paths} {
    global root
    set code [catch {
        exec klayout -b -r [file join $root cells outline.py] -rd gds=[join $paths]
    } output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Lines of the output that start with prefix
proc lines {output prefix} {
    lsearch -all -inline [split $output \n] "$prefix*"
}

# Runs the script in an interpreter where the Magic commands only record
# what is painted, so that the geometry can be read without Magic. Returns
# the painted boxes {layer x1 y1 x2 y2}, the labels {name layer x1 y1 x2 y2}
# and the outline {x1 y1 x2 y2}, in um.
proc drawn {script} {
    global root
    set child [interp create]
    try {
        $child eval {
            set current {}
            set shapes {}
            set labels {}
            set outline {}
            proc box {how args} {
                set ::current [lmap value $args {string map {um {}} $value}]
            }
            proc paint {layer} {
                lappend ::shapes [list $layer {*}$::current]
            }
            proc label {name where layer} {
                lappend ::labels [list $name $layer {*}$::current]
            }
            proc property {key value} {
                set ::outline [lmap step $value {expr {$step * 0.005}}]
            }
            proc port {args} {}
            proc cellname {args} {}
            proc load {args} {}
        }
        $child eval [list source [file join $root cells conventions.tcl]]
        $child eval [list source [file join $root cells logic logic.tcl]]
        $child eval $script
        return [$child eval {list $shapes $labels $outline}]
    } finally {
        interp delete $child
    }
}

# Sides of the outline that a box touches
proc edges {box outline} {
    lassign $box x1 y1 x2 y2
    lassign $outline ox1 oy1 ox2 oy2
    set touched {}
    foreach {side a b} [list left $x1 $ox1 bottom $y1 $oy1 right $x2 $ox2 top $y2 $oy2] {
        if {abs($a - $b) < 1e-6} {lappend touched $side}
    }
    return $touched
}

# Heights of both ring pins, both diffusions and the outline
proc levels {shapes labels outline} {
    set found {}
    foreach item $labels {
        lassign $item name layer x1 y1 x2 y2
        if {$name in {VSS VDD}} {
            lappend found $name [format %.3f $y1] [format %.3f $y2]
        }
    }
    foreach layer {ndiff pdiff} {
        set low {}
        foreach item [lsearch -all -inline -index 0 $shapes $layer] {
            lappend low [lindex $item 2]
        }
        lappend found $layer [format %.3f [tcl::mathfunc::min {*}$low]]
    }
    lappend found height [format %.3f [lindex $outline 3]]
}

# Devices of an extracted netlist, grouped as {kind gate {source drain}
# bulk fingers width}. Nets without a port name become X1, X2 ... in
# alphabetical order.
proc devices {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    regsub -all {\n\+} $text { } text
    set ports {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> names]} {
            set ports $names
        } elseif {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_01v8_lvt .* w=(\S+)} $line -> d g s b kind w]} {
            lappend found [list $kind $g $d $s $b $w]
        }
    }

    # Internal nets renamed
    set internal {}
    foreach device $found {
        foreach net [lrange $device 2 3] {
            if {$net ni $ports} {lappend internal $net}
        }
    }
    set names {}
    set index 1
    foreach net [lsort -unique $internal] {
        lappend names $net X$index
        incr index
    }

    # Fingers grouped
    set fingers {}
    set widths {}
    foreach device $found {
        lassign [lmap value $device {
            expr {[dict exists $names $value] ? [dict get $names $value] : $value}
        }] kind g d s b w
        set key [list $kind $g [lsort [list $d $s]] $b]
        if {![dict exists $fingers $key]} {
            dict set fingers $key 0
            dict set widths $key 0
        }
        dict incr fingers $key
        dict set widths $key [expr {[dict get $widths $key] + $w}]
    }
    set result {}
    dict for {key count} $fingers {
        lappend result [list {*}$key $count [format %.2f [dict get $widths $key]]]
    }
    return [lsort $result]
}

# ============================================================================
# Builds used by several tests
# ============================================================================

set variants {
    logic_inv_wn1_wp2_l0p35_f1
    logic_inv_wn4_wp8_l0p35_f4
    logic_nand2_wn2_wp2_l0p35_f1
    logic_nor2_wn1_wp4_l0p35_f1
}
set built   [makeDirectory logic_build]
set stacked [makeDirectory logic_stacks]
set rowed   [makeDirectory logic_row]
lassign [run_build [file join $cases logic_variants.tcl] $built] built_code built_output
lassign [run_build [file join $cases logic_stacks.tcl] $stacked] stacked_code stacked_output
lassign [magic_script [file join $cases logic_row.tcl] $rowed] row_code row_output

# ============================================================================
# Kit limits and the family's own height limit
# ============================================================================

test logic-1 {both finger widths at the kit's 0.42 um pass} -body {
    dict get [logic::check {gate nand2 wn 0.84 wp 0.84 l 0.35 f 2}] wn
} -setup load_generators -result 0.84

test logic-2 {nfet fingers 5 nm under 0.42 um fail} -setup load_generators -body {
    logic::check {gate nand2 wn 0.83 wp 0.84 l 0.35 f 2}
} -returnCodes error -result {logic: finger width wn/f = 0.415 is below the kit minimum 0.42 um}

test logic-3 {pfet fingers 5 nm under 0.42 um fail} -setup load_generators -body {
    logic::check {gate nand2 wn 0.84 wp 0.83 l 0.35 f 2}
} -returnCodes error -result {logic: finger width wp/f = 0.415 is below the kit minimum 0.42 um}

test logic-4 {a length 5 nm under 0.35 um fails} -setup load_generators -body {
    logic::check {gate inv wn 1 wp 2 l 0.345 f 1}
} -returnCodes error -result {logic: l = 0.345 is below the least allowed 0.35}

test logic-5 {both finger widths at the height limit pass} -setup load_generators -body {
    set params [logic::check {gate nor2 wn 4 wp 8 l 0.35 f 2}]
    list $logic::max_finger [dict get $params wn] [dict get $params wp]
} -result {{n 2.0 p 4.0} 4.0 8.0}

test logic-6 {nfet fingers 5 nm over the height limit fail} -setup load_generators -body {
    logic::check {gate nor2 wn 4.01 wp 8 l 0.35 f 2}
} -returnCodes error -result {logic: finger width wn/f = 2.005 is above the 2.0 um that the cell height holds}

test logic-7 {pfet fingers 5 nm over the height limit fail} -setup load_generators -body {
    logic::check {gate nor2 wn 4 wp 8.01 l 0.35 f 2}
} -returnCodes error -result {logic: finger width wp/f = 4.005 is above the 4.0 um that the cell height holds}

# ============================================================================
# Garbled and missing parameters
# ============================================================================

test logic-8 {a width with a unit} -setup load_generators -body {
    logic::check {gate inv wn 2u wp 2 l 0.35 f 1}
} -returnCodes error -result {logic: wn = '2u' is not a number}

test logic-9 {a finger count that is not whole} -setup load_generators -body {
    logic::check {gate inv wn 3 wp 3 l 0.35 f 1.5}
} -returnCodes error -result {logic: f = '1.5' is not a whole number}

test logic-10 {a gate the family does not draw} -setup load_generators -body {
    logic::check {gate xor wn 1 wp 2 l 0.35 f 1}
} -returnCodes error -result {logic: gate = 'xor' is not one of inv, nand2, nor2}

test logic-11 {a missing length} -setup load_generators -body {
    logic::check {gate inv wn 1 wp 2 f 1}
} -returnCodes error -result {logic: parameter l is missing}

test logic-12 {a row with a bad gate draws nothing} -setup load_generators -body {
    logic::row bad {{gate inv wn 1 wp 2 l 0.35 f 1} {gate xor wn 1 wp 2 l 0.35 f 1}}
} -returnCodes error -result {logic: gate = 'xor' is not one of inv, nand2, nor2}

test logic-13 {a row without gates} -setup load_generators -body {
    logic::row empty {}
} -returnCodes error -result {logic: row empty holds no gates}

test logic-14 {the families found by folder include logic} -setup load_generators -body {
    expr {"logic" in [dict keys $enamel::families]}
} -result 1

# ============================================================================
# Geometry without Magic
# ============================================================================

# Rings, rows and rails stand at the same heights in every variant, at the
# least and the greatest fingers and in a row
test logic-15 {one set of ring, row and rail heights for every gate} -body {
    set found {}
    foreach params {
        {gate inv   wn 1    wp 2    l 0.35 f 1}
        {gate inv   wn 4    wp 8    l 0.35 f 4}
        {gate nand2 wn 2    wp 2    l 0.35 f 1}
        {gate nor2  wn 1    wp 4    l 0.35 f 1}
        {gate nand2 wn 0.42 wp 0.42 l 1    f 1}
        {gate nor2  wn 6    wp 12   l 0.5  f 3}
    } {
        lappend found [levels {*}[drawn [list logic::draw cell $params]]]
    }
    lappend found [levels {*}[drawn {logic::row cells {
        {gate inv wn 1 wp 2 l 0.35 f 1} {gate nand2 wn 2 wp 2 l 0.35 f 1}}}]]
    lsort -unique $found
} -result {{VSS 0.180 0.520 VDD 4.985 5.325 ndiff 1.130 pdiff 5.980 height 11.500}}

# Only the n-well reaches the sides where gates abut, and the signal pins
# sit on the bottom and top edges
foreach {index params} {
    16 {gate inv   wn 1 wp 2 l 0.35 f 1}
    17 {gate nand2 wn 2 wp 2 l 0.35 f 1}
    18 {gate nor2  wn 2 wp 4 l 0.35 f 4}
} {
    test logic-$index "pins and abutting sides of [dict get $params gate]" -body {
        lassign [drawn [list logic::draw cell $params]] shapes labels outline
        set pins {}
        foreach item [lsort -index 0 $labels] {
            lassign $item name layer x1 y1 x2 y2
            set box [lrange $item 2 5]
            if {$layer eq "metal2"} {
                lappend pins [list $name $layer [format %.2f [expr {$x2 - $x1}]] \
                    [format %.2f [expr {$y2 - $y1}]] [edges $box $outline]]
            } else {
                lappend pins [list $name $layer]
            }
        }
        set sides {}
        foreach item $shapes {
            foreach side [edges [lrange $item 1 4] $outline] {
                if {$side in {left right}} {lappend sides [lindex $item 0]}
            }
        }
        list $pins [lsort -unique $sides]
    } -result [dict get {
        16 {{{A metal2 0.30 0.46 bottom} {VDD metal1} {VSS metal1} {Y metal2 0.30 0.46 top}} nwell}
        17 {{{A metal2 0.30 0.46 bottom} {B metal2 0.30 0.46 bottom} {VDD metal1} {VSS metal1} {Y metal2 0.30 0.46 top}} nwell}
        18 {{{A metal2 0.30 0.46 bottom} {B metal2 0.30 0.46 bottom} {VDD metal1} {VSS metal1} {Y metal2 0.30 0.46 top}} nwell}
    } $index]
}

test logic-19 {a row numbers the pins of its gates} -body {
    lassign [drawn {logic::row cells {
        {gate inv wn 1 wp 2 l 0.35 f 1} {gate nor2 wn 1 wp 4 l 0.35 f 1}}}] shapes labels
    lsort [lmap item $labels {lindex $item 0}]
} -result {A1 A2 B2 VDD VSS Y1 Y2}

# ============================================================================
# Builds
# ============================================================================

test logic-20 {the four variants build with Magic DRC 0} -body {
    list $built_code [lines $built_output "build: "]
} -result {0 {{build: logic_inv_wn1_wp2_l0p35_f1: Magic DRC 0} {build: logic_inv_wn4_wp8_l0p35_f4: Magic DRC 0} {build: logic_nand2_wn2_wp2_l0p35_f1: Magic DRC 0} {build: logic_nor2_wn1_wp4_l0p35_f1: Magic DRC 0}}}

test logic-21 {the four variants pass the outline check at one height} -body {
    outline [lmap name $variants {file join $built gds $name.gds}]
} -result {0 {outline: logic_inv_wn1_wp2_l0p35_f1: 3.68 um x 11.50 um, 42.32 um2
outline: logic_inv_wn4_wp8_l0p35_f4: 5.52 um x 11.50 um, 63.48 um2
outline: logic_nand2_wn2_wp2_l0p35_f1: 4.60 um x 11.50 um, 52.90 um2
outline: logic_nor2_wn1_wp4_l0p35_f1: 4.60 um x 11.50 um, 52.90 um2}}

test logic-22 {an inverter, a NAND2 and a NOR2 in one row build with Magic DRC 0} -body {
    list $row_code [lines $row_output "row: "] \
        [outline [list [file join $rowed logic_row.gds]]]
} -result {0 {{row: logic_row: Magic DRC 0}} {0 {outline: logic_row: 11.04 um x 11.50 um, 126.96 um2}}}

# The cells sit edge to edge, as a row of separate gates would
test logic-23 {the four variants abut side by side with Magic DRC 0} -body {
    lassign [magic_script [file join $cases logic_abut.tcl] $built] code output
    list $code [lines $output "abut: "]
} -result {0 {{abut: logic_abutted: 4 cells, 18.40 um, Magic DRC 0}}}

# Two fingers give two X strips, which extraction must find as one net
test logic-24 {the stacks of two fingers extract with one X} -body {
    lassign [magic_script [file join $cases logic_extract.tcl] $stacked] code output
    list $stacked_code [lines $stacked_output "build: "] $code \
        [devices [file join $stacked logic_nand2_wn4_wp8_l0p35_f2.spice]] \
        [devices [file join $stacked logic_nor2_wn4_wp8_l0p35_f2.spice]]
} -result {0 {{build: logic_nand2_wn4_wp8_l0p35_f2: Magic DRC 0} {build: logic_nor2_wn4_wp8_l0p35_f2: Magic DRC 0}} 0 {{nfet A {X1 Y} VSS 2 4.00} {nfet B {VSS X1} VSS 2 4.00} {pfet A {VDD Y} VDD 2 8.00} {pfet B {VDD Y} VDD 2 8.00}} {{nfet A {VSS Y} VSS 2 4.00} {nfet B {VSS Y} VSS 2 4.00} {pfet A {VDD X1} VDD 2 8.00} {pfet B {X1 Y} VDD 2 8.00}}}

removeDirectory logic_build
removeDirectory logic_stacks
removeDirectory logic_row
cleanupTests
