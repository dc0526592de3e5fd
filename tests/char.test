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

# Variants of the logic deck, from its own table
set channel [open [file join $root benches char logic.sp]]
set logic_text [read $channel]
close $channel
if {![regexp -line {^set variants\s*=\s*\(([^)]*)\)} $logic_text -> logic_variants]} {
    error "char.test: no variants table in benches/char/logic.sp"
}

proc variant_figures {output variant} {
    regexp -all -line "^\\w+\\.\\w+\\.$variant = " $output
}

# Lines in which the logic deck says why it stopped
proc deck_messages {output} {
    lsearch -all -inline [split $output \n] {logic.sp: *}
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
    list $code [figure_count $output] [expr {[deck_messages $output]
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
        [variant_figures $output $second] [expr {[deck_messages $output]
        eq [list "logic.sp: $second at tt: no FO4 delay or charge"]}]
} -result {1 1 0 1}

# ============================================================================
# Missing netlists and bogus operating points of the mirror deck
# ============================================================================

set channel [open [file join $root benches char mirror.sp]]
set mirror_text [read $channel]
close $channel
if {![regexp -line {^set variants\s*=\s*\(([^)]*)\)} $mirror_text -> mirror_variants]} {
    error "char.test: no variants table in benches/char/mirror.sp"
}

# Lines in which the mirror deck says why it stopped
proc mirror_messages {output} {
    lsearch -all -inline [split $output \n] {mirror.sp: *}
}

# Stand-ins for the mirror netlists in TREE/build/netlist/sim, one entry for
# each variant in the deck's order; returns TREE/build/char, where the deck
# runs. An entry is "missing", for no file, or a dict of node levels that
# replace the normal ones. A level is {normal mm}, the second taken in the
# _mm corners only, because the kit's mc_mm_switch is 1 there and 0 in tt.
# Every node is held by a source to ground and OUT1 has 1 MOhm to the rail.
# The stand-ins hold no devices, so a deck that passes the rail check at tt
# stops on the operating point of the devices.
proc mirror_standins {tree entries} {
    global mirror_variants
    if {[llength $entries] != [llength $mirror_variants]} {
        error "char.test: [llength $entries] stand-in entries for [llength $mirror_variants] variants"
    }
    set folder [file join $tree build netlist sim]
    file mkdir $folder [file join $tree build char]
    foreach variant $mirror_variants entry $entries {
        if {$entry eq "missing"} continue
        if {[string match mirror_p_* $variant]} {
            set levels {IN 0.6 BIAS 0.48 XR 0.96 XOUT1 0.96}
        } else {
            set levels {IN 0.55 BIAS 0.6 XR 0.1 XOUT1 0.1}
        }
        set lines [list ".subckt $variant IN BIAS OUT1 RAIL" "rout OUT1 RAIL 1meg"]
        dict for {node level} $levels {
            set level [expr {[dict exists $entry $node] ? [dict get $entry $node] : [list $level $level]}]
            lassign $level normal mm
            lappend lines "v$node $node 0 {$normal + ($mm - $normal) * mc_mm_switch}"
        }
        lappend lines .ends
        set channel [open [file join $folder $variant.spice] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [file join $tree build char]
}

proc mirror_run {name entries} {
    global kit_root
    set folder [mirror_standins [makeDirectory $name] $entries]
    lassign [deck_run mirror $kit_root $folder] code output
    removeDirectory $name
    list $code [figure_count $output] [mirror_messages $output]
}

test char-6 {a missing sim netlist stops the mirror deck before any figure} -body {
    lmap variant $mirror_variants {
        set entries [lmap other $mirror_variants {
            expr {$other eq $variant ? "missing" : {}}
        }]
        set folder [mirror_standins [makeDirectory missing_$variant] $entries]
        lassign [deck_run mirror $kit_root $folder] code output
        removeDirectory missing_$variant
        list $code [figure_count $output] \
            [expr {[string first ../netlist/sim/$variant.spice $output] >= 0}]
    }
} -result {{1 0 1} {1 0 1}}

# The rails are 0 V and 1.2 V at tt and tt_mm, and the check allows 1 mV past
# either. The p mirror sits 0.5 mV past both in every case and passes.
set mirror_edges {IN {-0.0005 -0.0005} BIAS {1.2005 1.2005} XR {-0.0005 -0.0005} XOUT1 {1.2005 1.2005}}

test char-7 {a Monte Carlo sample with X 2 mV below VSS stops the mirror deck} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_mm [list $mirror_edges {XR {0.1 -0.002}}]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $n sample 1 at tt_mm: xr is not between the rails"]}]
} -result {1 0 1}

test char-8 {IN 2 mV above VDD at tt stops the mirror deck before its figures} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_tt [list $mirror_edges {IN {1.202 0.55}}]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $n at tt: in is not between the rails"]}]
} -result {1 0 1}

# Both variants 0.5 mV past the rails everywhere pass the check, and the
# deck stops on the missing devices of the first
test char-9 {nodes within 1 mV of the rails pass the rail check of the mirror deck} -body {
    lassign $mirror_variants p n
    lassign [mirror_run rail_edge [list $mirror_edges {IN {1.2005 1.2005} BIAS {-0.0005 -0.0005} XR {1.2005 1.2005} XOUT1 {-0.0005 -0.0005}}]] code figures messages
    list $code $figures [expr {$messages eq [list "mirror.sp: $p at tt: no device operating point"]}]
} -result {1 0 1}

cleanupTests
