# ----------------------------------------------------------------------------
# char.test : kit and netlist inputs of the characterisation decks
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set decks {tgate_ron pfet_gm nfet_offset logic mirror}
set kit_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""
    ? $env(PDK_ROOT) : "/opt/pdk"}]

# Runs a deck with the given PDK_ROOT from a working folder; returns
# {exit-code output}
proc deck_run {deck kit_root folder} {
    global root env
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $kit_root
    set here [pwd]
    cd $folder
    set code [catch {
        exec ngspice -b [file join $root benches char $deck.sp] 2>@1
    } output options]
    cd $here
    unset env(PDK_ROOT)
    array set env $saved
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS"
            ? [lindex [dict get $options -errorcode] 2] : 255}]
    }
    return [list $code $output]
}

proc figure_count {output} {
    regexp -all -line {^\w+\.\w+\.\w+ = } $output
}

# Returns {exit-code figure-lines names-the-library}, the last 1 when the
# output names the model library under the given kit root
proc deck_status {deck kit_root} {
    global char_run
    lassign [deck_run $deck $kit_root $char_run] code output
    set library [file join $kit_root sky130A libs.tech combined sky130.lib.spice]
    list $code [figure_count $output] \
        [expr {[string first $library $output] >= 0}]
}

# Entries of the table NAME of a deck, a line "set NAME = ( ... )"
proc deck_table {deck name} {
    global root
    set channel [open [file join $root benches char $deck.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^set $name\\s*=\\s*\\((\[^)\]*)\\)" $text -> entries]} {
        error "char.test: no $name table in benches/char/$deck.sp"
    }
    return $entries
}

proc deck_variants {deck} {
    deck_table $deck variants
}

set logic_variants [deck_variants logic]

proc variant_figures {output variant} {
    regexp -all -line "^\\w+\\.\\w+\\.$variant = " $output
}

# Lines in which a deck says why it stopped
proc deck_messages {deck output} {
    lsearch -all -inline [split $output \n] "$deck.sp: *"
}

# Stand-ins for the logic netlists in TREE/build/netlist/sim, one kind for
# each variant in the deck's order; returns TREE/build/char, where the deck
# runs. A missing variant gets no file, and every pin of the others has
# 1 MOhm to VSS. A switching or stuck inverter also holds the kit's two
# devices at the variant's own sizes under their real names, with the gates
# on A or tied off. Their fingers need the deck's wnflag, as the real cells do.
proc logic_standins {tree kinds} {
    global logic_variants
    if {[llength $kinds] != [llength $logic_variants]} {
        error "char.test: [llength $kinds] stand-in kinds for [llength $logic_variants] variants"
    }
    set folder [file join $tree build netlist sim]
    file mkdir $folder [file join $tree build char]
    foreach variant $logic_variants kind $kinds {
        if {$kind eq "missing"} continue
        set inverter [string match logic_inv_* $variant]
        set pins [expr {$inverter ? {A Y} : {A B Y}}]
        set lines [list ".subckt $variant $pins VDD VSS"]
        foreach pin $pins {
            lappend lines "r$pin $pin VSS 1meg"
        }
        if {$kind ne "plain"} {
            if {!$inverter || ![regexp {_wn(\d+)_wp(\d+)_l(\d+)p(\d+)_f(\d+)$} $variant -> wn wp units tenths fingers]} {
                error "char.test: no $kind stand-in for $variant"
            }
            lassign [expr {$kind eq "switching" ? {A A} : {VSS VDD}}] gate_n gate_p
            set size "L=$units.$tenths nf=$fingers"
            lappend lines \
                "XN Y $gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=$wn $size" \
                "XP Y $gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt W=$wp $size"
        }
        lappend lines .ends
        set channel [open [file join $folder $variant.spice] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [file join $tree build char]
}

# The logic deck finds its netlists from the working folder, so every deck
# runs where they are and only the kit is at fault
set char_run [logic_standins [makeDirectory char_tree] {plain plain plain plain}]

# ============================================================================
# Missing and garbled kits
# ============================================================================

test char-1 {a kit root that does not exist stops every deck before a figure} -body {
    lmap deck $decks {deck_status $deck /nonexistent/nokit}
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

# An empty library has none of the corner sections
test char-2 {an empty model library stops every deck before a figure} -setup {
    set empty [makeDirectory empty_kit]
    set library [file join $empty sky130A libs.tech combined sky130.lib.spice]
    file mkdir [file dirname $library]
    close [open $library w]
} -body {
    lmap deck $decks {deck_status $deck $empty}
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

# ============================================================================
# Missing and garbled netlists of the logic deck
# ============================================================================

test char-3 {a missing sim netlist stops the logic deck before any figure} -body {
    lmap variant $logic_variants {
        set kinds [lmap other $logic_variants {
            expr {$other eq $variant ? "missing" : "plain"}
        }]
        set folder [logic_standins [makeDirectory missing_$variant] $kinds]
        lassign [deck_run logic $kit_root $folder] code output
        removeDirectory missing_$variant
        list $code [figure_count $output] \
            [expr {[string first ../netlist/sim/$variant.spice $output] >= 0}]
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

# The capacitance readout of the hand estimate finds no device
test char-4 {logic netlists without the kit's devices stop the deck before any figure} -body {
    set folder [logic_standins [makeDirectory plain_tree] {plain plain plain plain}]
    lassign [deck_run logic $kit_root $folder] code output
    removeDirectory plain_tree
    set first [lindex $logic_variants 0]
    list $code [figure_count $output] [expr {[deck_messages logic $output]
        eq [list "logic.sp: $first at tt: no leakage, on-current or capacitance"]}]
} -result {1 0 1}

# The first inverter switches and prints its figures at tt. The second never
# switches, and must print none, not even those left over from the first.
test char-5 {a logic gate that never switches stops the deck before its figures} -body {
    set folder [logic_standins [makeDirectory stuck_tree] {switching stuck plain plain}]
    lassign [deck_run logic $kit_root $folder] code output
    removeDirectory stuck_tree
    lassign $logic_variants first second
    list $code [expr {[variant_figures $output $first] > 0}] \
        [variant_figures $output $second] [expr {[deck_messages logic $output]
        eq [list "logic.sp: $second at tt: no FO4 delay or charge"]}]
} -result {1 1 0 1}

# ============================================================================
# Stand-in kit and netlists of the mirror deck
# ============================================================================

set mirror_variants [deck_variants mirror]
set mirror_references [lmap current [deck_table mirror references] {
    string map {u e-6} $current
}]

# Figure NAME.CONDITION.VARIANT of a deck's output, or "" when not printed
proc mirror_figure {output name condition variant} {
    if {[regexp -line "^$name\\.$condition\\.$variant = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Output ratios of a mirror variant, from its name
proc mirror_ratios {variant} {
    if {![regexp {_r([0-9px]+)_f} $variant -> ratios]} {
        error "char.test: no ratios in $variant"
    }
    lmap ratio [split $ratios x] {string map {p .} $ratio}
}

# A model library under TREE/kit with the corners the mirror deck loads,
# each holding level 1 stand-ins of the two kit devices under their real
# names, so that the deck reads their operating point as it reads the kit's.
# mc_mm_switch is 1 in tt_mm and 0 elsewhere, as in the kit. In tt_mm each
# device has its own random source resistance, which gives the pfet pairs a
# spread. Returns TREE/kit, for PDK_ROOT.
proc mirror_kit {tree} {
    set kit [file join $tree kit]
    set folder [file join $kit sky130A libs.tech combined]
    file mkdir $folder
    set lines {}
    foreach {corner mm} {tt_mm 1 tt 0 ss 0 ff 0} {
        lappend lines ".lib $corner" ".param mc_mm_switch=$mm"
        foreach {type polarity threshold} {nfet nmos 0.4 pfet pmos -0.4} {
            lappend lines \
                ".subckt sky130_fd_pr__${type}_01v8_lvt d g s b w=1 l=1 nf=1" \
                ".param shift = {mc_mm_switch * agauss(0, 1k, 1)}" \
                "rs s s1 {10k + shift}" \
                "msky130_fd_pr__${type}_01v8_lvt d g s1 b stand w={w * 1e-6} l={l * 1e-6}" \
                ".model stand $polarity level=1 vto=$threshold kp=50u lambda=0.05" \
                ".ends"
        }
        lappend lines ".endl $corner"
    }
    set channel [open [file join $folder sky130.lib.spice] w]
    puts $channel [join $lines \n]
    close $channel
    return $kit
}

# Stand-ins for the mirror netlists in TREE/build/netlist/sim, one entry for
# each variant in the deck's order; returns TREE/build/char, where the deck
# runs. An entry is "missing", for no file, or a dict that may hold:
#   node levels (IN BIAS XR XOUT1 XOUT2), each {normal mm}, the second taken
#     in tt_mm only, in place of the normal ones
#   track OFFSETS, which holds XOUT1, XOUT2 at OUT1, OUT2 plus the first,
#     second offset instead
#   devices 1, which adds the mirror and cascode devices that the deck reads
#   copy 1, which makes every output carry the copy described at mirror_copy
#   outputs N, which draws only the first N outputs of the variant
# The outputs and their ratios come from the variant name and the reference
# current from the deck's own table. Every node is held by a source to
# ground, and without a copy every output has 1 MOhm to the rail. With a
# copy, IN has a resistor instead, which puts it at its normal level with
# the full reference current, and the copy scales with that current, so
# that it is short of its value at every step of the ramp but the last.
proc mirror_standins {tree entries} {
    global mirror_variants mirror_references
    if {[llength $entries] != [llength $mirror_variants]} {
        error "char.test: [llength $entries] stand-in entries for [llength $mirror_variants] variants"
    }
    set folder [file join $tree build netlist sim]
    file mkdir $folder [file join $tree build char]
    foreach variant $mirror_variants entry $entries reference $mirror_references {
        if {$entry eq "missing"} continue
        if {![regexp {^mirror_([np])_w([0-9p]+)_} $variant -> type width_r]} {
            error "char.test: no type or width in $variant"
        }
        set width_r [string map {p .} $width_r]
        set ratios [mirror_ratios $variant]
        if {[dict exists $entry outputs]} {
            set ratios [lrange $ratios 0 [dict get $entry outputs]-1]
        }
        set outputs {}
        for {set index 1} {$index <= [llength $ratios]} {incr index} {
            lappend outputs OUT$index
        }
        set p [expr {$type eq "p"}]
        if {$p} {
            set levels {IN 0.6 BIAS 0.48 XR 0.96}
            set x_level 0.96
        } else {
            set levels {IN 0.55 BIAS 0.6 XR 0.1}
            set x_level 0.1
        }
        foreach output $outputs {
            lappend levels X$output $x_level
        }
        set tracks [expr {[dict exists $entry track] ? [dict get $entry track] : {}}]

        set lines [list ".subckt $variant IN BIAS $outputs RAIL"]
        dict for {node level} $levels {
            if {$node eq "IN" && [dict exists $entry copy]} {
                set resistance [format %.6g [expr {[dict get $levels IN] / $reference}]]
                lappend lines [expr {$p ? "rIN IN RAIL $resistance" : "rIN IN 0 $resistance"}]
                continue
            }
            set index [lsearch $outputs [string range $node 1 end]]
            if {$index >= 0 && $index < [llength $tracks]} {
                lappend lines "b$node $node 0 v = v([string range $node 1 end]) + [lindex $tracks $index]"
                continue
            }
            set level [expr {[dict exists $entry $node] ? [dict get $entry $node] : [list $level $level]}]
            lassign $level normal mm
            lappend lines "v$node $node 0 {$normal + ($mm - $normal) * mc_mm_switch}"
        }
        if {[dict exists $entry devices]} {
            set device sky130_fd_pr__${type}fet_01v8_lvt
            lappend lines "XMR XR IN RAIL RAIL $device L=2 W=$width_r nf=8"
            foreach output $outputs ratio $ratios {
                lappend lines \
                    "XM$output X$output IN RAIL RAIL $device L=2 W=[format %.6g [expr {$ratio * $width_r}]] nf=8" \
                    "XC$output X$output BIAS XR RAIL $device L=0.5 W=32 nf=8"
            }
        }
        if {[dict exists $entry copy]} {
            set sign [expr {$p ? "-" : "+"}]
            set scale [expr {$p ? "(v(RAIL) - v(IN)) / 0.6" : "v(IN) / 0.55"}]
            lappend lines ".param mismatch = {mc_mm_switch * agauss(0, 0.01, 1)}"
            foreach output $outputs ratio $ratios {
                set ends [expr {$p ? "RAIL $output" : "$output RAIL"}]
                set copy [format %.6g [expr {$ratio * $reference}]]
                lassign [expr {$output eq "OUT1" ? {0 1e4} : {0.05 2e4}}] inset scale_r
                set resistance [format %.6g [expr {$scale_r / $copy}]]
                lappend lines "bcopy$output $ends i = $copy * $scale * (1 + mismatch + [mirror_copy v($output) $inset]) $sign (v($output) - 0.6) / $resistance"
            }
        } else {
            foreach output $outputs {
                lappend lines "rout$output $output RAIL 1meg"
            }
        }
        lappend lines .ends
        set channel [open [file join $folder $variant.spice] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [file join $tree build char]
}

# Relative change of a copy with its output level. For OUT1 it is 0 from
# 0.151 V to 0.899 V, 1.05 % from 0.101 V to 0.150 V and from 0.900 V to
# 0.949 V (negative there), and 0.95 % (negative above) in the next 50 mV
# outward, which is inside the 1 % of the deck. Further out it is 1.05 %
# again. The copy has 1e4 / copy ohms besides (1000 MOhm at 10 uA), which
# moves it by less than 0.01 % over the range. Both ends of the compliance
# are thus the sweep steps next to the nearer 1.05 % bands, 0.151 V and
# 0.899 V. OUT2 has its bands moved inward by INSET, 50 mV, and twice that
# resistance, so that its compliance is 0.201 V to 0.849 V and neither
# output can be read for the other.
proc mirror_copy {level {inset 0}} {
    lassign [lmap edge {0.0505 0.1005 0.1505} {format %.6g [expr {$edge + $inset}]}] low_outer low_middle low_inner
    lassign [lmap edge {0.8995 0.9495 0.9995} {format %.6g [expr {$edge - $inset}]}] high_inner high_middle high_outer
    return "($level <= $low_outer ? 0.0105 : $level <= $low_middle ? 0.0095 : $level <= $low_inner ? 0.0105 : $level < $high_inner ? 0 : $level < $high_middle ? -0.0105 : $level < $high_outer ? -0.0095 : 0.0105)"
}

# Runs the mirror deck on stand-ins for both the kit and the netlists;
# returns {exit-code figure-lines messages output}
proc mirror_run {name entries} {
    set tree [makeDirectory $name]
    set kit [mirror_kit $tree]
    set folder [mirror_standins $tree $entries]
    lassign [deck_run mirror $kit $folder] code output
    removeDirectory $name
    list $code [figure_count $output] [deck_messages mirror $output] $output
}

# ============================================================================
# Missing netlists and bogus operating points of the mirror deck
# ============================================================================

test char-6 {a missing sim netlist stops the mirror deck before any figure} -body {
    lmap variant $mirror_variants {
        set entries [lmap other $mirror_variants {
            expr {$other eq $variant ? "missing" : {}}
        }]
        lassign [mirror_run missing_$variant $entries] code figures messages output
        list $code $figures \
            [expr {[string first ../netlist/sim/$variant.spice $output] >= 0}]
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

# The rails are 0 V and 1.2 V at tt and tt_mm, and the check allows 1 mV past
# either. The stand-ins sit 0.5 mV past both in every case and pass, the p
# mirrors with X at the top and the n mirrors with X at the bottom.
set mirror_edges {IN {-0.0005 -0.0005} BIAS {1.2005 1.2005} XR {-0.0005 -0.0005} XOUT1 {1.2005 1.2005} XOUT2 {1.2005 1.2005}}
set mirror_flipped {IN {1.2005 1.2005} BIAS {-0.0005 -0.0005} XR {1.2005 1.2005} XOUT1 {-0.0005 -0.0005} XOUT2 {-0.0005 -0.0005}}

test char-7 {a Monte Carlo sample with X 2 mV below VSS stops the mirror deck} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_mm [list $mirror_edges {XR {0.1 -0.002}} $mirror_edges $mirror_flipped]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $n sample 1 at tt_mm: xr is not between the rails"]}]
} -result {1 0 1}

test char-8 {IN 2 mV above VDD at tt stops the mirror deck before its figures} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_tt [list $mirror_edges {IN {1.202 0.55}} $mirror_edges $mirror_flipped]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $n at tt: in is not between the rails"]}]
} -result {1 0 1}

# Every variant 0.5 mV past the rails everywhere passes the check, and the
# deck stops on the missing devices of the first
test char-9 {nodes within 1 mV of the rails pass the rail check of the mirror deck} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_edge [list $mirror_edges $mirror_flipped $mirror_edges $mirror_flipped]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $p at tt: no device operating point"]}]
} -result {1 0 1}

# The second output's X node is checked as the first's is
test char-12 {a Monte Carlo sample with XOUT2 2 mV below VSS stops the mirror deck} -body {
    lassign $mirror_variants p n p2 n2
    lassign [mirror_run rail_mm_out2 [list $mirror_edges $mirror_flipped $mirror_edges {XOUT2 {0.1 -0.002}}]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $n2 sample 1 at tt_mm: xout2 is not between the rails"]}]
} -result {1 0 1}

test char-13 {XOUT2 2 mV above VDD at tt stops the mirror deck before its figures} -body {
    lassign $mirror_variants p n p2 n2
    lassign [mirror_run rail_tt_out2 [list $mirror_edges $mirror_flipped {XOUT2 {1.202 0.96}} $mirror_flipped]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $p2 at tt: xout2 is not between the rails"]}]
} -result {1 0 1}

# ngspice only warns that the deck's instance of the tail mirror has more
# nodes than its netlist, and the missing X node of OUT2 stops the deck
test char-14 {a two-output mirror netlisted with one output stops the mirror deck before any figure} -body {
    lassign $mirror_variants p n p2 n2
    lassign [mirror_run one_output [list {} {} {outputs 1} {}]] code figures messages output
    list $code $figures [expr {$messages eq [list "mirror.sp: $p2 sample 1 at tt_mm: xout2 is not between the rails"]}]
} -result {1 0 1}

# ============================================================================
# Compliance, output resistance and spread of the mirror deck
# ============================================================================

# X follows its output 0.5 mV high, so it passes the rail check of the
# sweep. The copies draw 1 % of mismatch in tt_mm, so 200 copies give a mean
# within 0.3 % of the drawn ratio and a sigma within 0.2 % of 1 %.
test char-10 {the mirror deck reads the compliance, ratio, output resistance and spread of known copies} -body {
    set copy {devices 1 copy 1 track {0.0005 0.0005}}
    lassign [mirror_run copy [list $copy $copy $copy $copy]] code figures messages output
    set values {}
    set spreads {}
    foreach variant $mirror_variants {
        set index 0
        foreach ratio [mirror_ratios $variant] {
            incr index
            lappend values [lmap name {ratio low_v high_v headroom_v rout_mohm} {
                mirror_figure $output ${name}_out$index tt $variant
            }]
            set mean [mirror_figure $output mc_ratio_mean_out$index tt $variant]
            set sigma [mirror_figure $output mc_ratio_sigma_pct_out$index tt $variant]
            lappend spreads [expr {[string is double -strict $mean] && [string is double -strict $sigma]
                && abs($mean / $ratio - 1) < 0.003 && abs($sigma - 1) < 0.2}]
        }
    }
    set expected {
        {1.6 0.151 0.899 0.301 625}
        {1 0.151 0.899 0.151 1000}
        {1.6 0.151 0.899 0.301 625} {0.2 0.201 0.849 0.351 10000}
        {0.5 0.151 0.899 0.151 10000} {0.5 0.201 0.849 0.201 20000}
    }
    set near [lmap row $values want $expected {
        lmap value $row target $want {
            expr {[string is double -strict $value] && abs($value - $target) < 1e-6 * $target}
        }
    }]
    list $code $messages $near $spreads
} -result {0 {} {{1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1}} {1 1 1 1 1 1}}

test char-11 {X 2 mV above VDD in the output sweep stops the mirror deck before the compliance} -body {
    lassign $mirror_variants p n
    set copy {devices 1 copy 1 track {0.0005 0.0005}}
    lassign [mirror_run sweep_rail [list {devices 1 copy 1 track 0.002} $copy $copy $copy]] code figures messages output
    list $code [expr {[mirror_figure $output ratio_out1 tt $p] ne ""}] \
        [mirror_figure $output low_v_out1 tt $p] \
        [expr {$messages eq [list "mirror.sp: $p at tt in the sweep of out1: xout1 is not between the rails"]}]
} -result {1 1 {} 1}

# The first output's sweep of the tail mirror passes and the second's stops
test char-15 {XOUT2 2 mV above VDD in the sweep of OUT2 stops the mirror deck before its compliance} -body {
    lassign $mirror_variants p n p2 n2
    set copy {devices 1 copy 1 track {0.0005 0.0005}}
    lassign [mirror_run sweep_rail_out2 [list $copy $copy {devices 1 copy 1 track {0.0005 0.002}} $copy]] code figures messages output
    list $code [expr {[mirror_figure $output low_v_out1 tt $p2] ne ""}] \
        [mirror_figure $output low_v_out2 tt $p2] \
        [expr {$messages eq [list "mirror.sp: $p2 at tt in the sweep of out2: xout2 is not between the rails"]}]
} -result {1 1 {} 1}

cleanupTests
