# ----------------------------------------------------------------------------
# rings.test : guard rings closed, tied and round their devices
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Helpers
# ============================================================================

set rings_script [file join $root cells rings.py]
set rings_cases  [makeDirectory rings_cases]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
exec klayout -b -r [file join $cases rings cases.py] -rd out=$rings_cases

# Exit code and output of the check on the given files
proc rings {args} {
    global rings_script
    set code [catch {exec klayout -b -r $rings_script -rd gds=[join $args]} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc case {name} {
    global rings_cases
    file join $rings_cases $name.gds
}

# The check starts in about 2 s and then reads every case in a fraction
# of that, so the cases that pass run together and so do those that fail
set passing {
    p_good n_good pair_good mim_good p_nested p_labels_ab p_labels_ba
    mim_edge n_well_flush p_label_met2
}
set failing {
    p_gap_tap p_gap_li1 p_gap_met1 p_gap_corner p_corner_touch n_gap_met1
    p_gap_wide p_gap_wider p_gaps_ab p_gaps_ba p_wrong_net p_no_contacts
    pair_swapped p_through_channel mim_through_cap p_no_label n_wrong_name
    p_device_outside mim_outside mim_over mim_two_out_ab mim_two_out_ba
    p_holds_pfet p_no_implant n_outside_well n_well_short n_well_hole
    no_ring empty p_misnamed
}
set passed_run [rings {*}[lmap name $passing {case $name}]]
set failed_run [rings {*}[lmap name $failing {case $name}]]
set lines {}
foreach line [split [lindex $passed_run 1]\n[lindex $failed_run 1] \n] {
    if {[regexp {^rings: ([^:]+): } $line -> name]} {
        dict set lines [file rootname [file tail $name]] $line
    }
}

# Line that the check printed for one case
proc verdict {name} {
    global lines
    if {![dict exists $lines $name]} {
        return "no line for $name"
    }
    dict get $lines $name
}

# Bulk node of each device in Magic's extraction of a case
proc magic_bulks {name} {
    global cases magicrc rings_cases env
    set out [file join $rings_cases magic_$name]
    file mkdir $out
    set env(RINGS_GDS) [case $name]
    set env(RINGS_OUT) $out
    try {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $cases rings extract.tcl] < /dev/null 2>@1
    } finally {
        array unset env RINGS_*
    }
    set bulks {}
    set fd [open [file join $out $name.spice]]
    foreach line [split [read $fd] \n] {
        if {[string match X* $line]} {
            lappend bulks [lindex $line 4]
        }
    }
    close $fd
    return $bulks
}

# Lines of the check that report a failure, count line aside
proc failures {output} {
    lmap line [split $output \n] {
        if {[regexp {^rings: [^:]+: (p|n) ring on } $line] || [regexp {^rings: \d+ cells?,} $line]} {
            continue
        }
        set line
    }
}

set variant_names [exec tclsh [file join $root cells views.tcl] --names]

# ============================================================================
# Rings that pass
# ============================================================================

test rings-1 {a p ring round an nfet, tied to VSS, passes} -body {
    verdict p_good
} -result {rings: p_good: p ring on VSS round 1 nfet gate}

test rings-2 {an n ring in its n-well round a pfet, tied to VDD, passes} -body {
    verdict n_good
} -result {rings: n_good: n ring on VDD round 1 pfet gate}

test rings-3 {a p ring and an n ring side by side pass} -body {
    verdict pair_good
} -result {rings: pair_good: p ring on VSS round 1 nfet gate, n ring on VDD round 1 pfet gate}

test rings-4 {a MIM plate inside a p ring passes} -body {
    verdict mim_good
} -result {rings: mim_good: p ring on VSS round 1 MIM unit}

test rings-5 {a device placed in an instance is found} -body {
    verdict p_nested
} -result {rings: p_nested: p ring on VSS round 1 nfet gate}

# ============================================================================
# Gaps
# ============================================================================

test rings-6 {a gap of one grid step in the tap fails} -body {
    verdict p_gap_tap
} -result {rings: p_gap_tap: p ring at 0.160 0.160 gap in tap at 4.500 2.000}

test rings-7 {a gap of one grid step in li1 fails} -body {
    verdict p_gap_li1
} -result {rings: p_gap_li1: p ring at 0.160 0.160 gap in li1 at 4.500 2.000}

test rings-8 {a gap of one grid step in metal1 fails} -body {
    verdict p_gap_met1
} -result {rings: p_gap_met1: p ring at 0.160 0.160 gap in met1 at 4.500 2.000}

test rings-9 {a gap of one grid step at a corner of the tap fails} -body {
    verdict p_gap_corner
} -result {rings: p_gap_corner: p ring at 0.160 0.160 gap in tap at 0.500 0.160}

test rings-10 {two sides of the tap that touch only at a corner fail} -body {
    verdict p_corner_touch
} -result {rings: p_corner_touch: p ring at 0.160 0.160 gap in tap at 0.500 0.500}

test rings-11 {a gap in the metal1 of an n ring fails} -body {
    verdict n_gap_met1
} -result {rings: n_gap_met1: n ring at 0.160 0.160 gap in met1 at 4.500 2.000}

test rings-12 {a gap of 0.5 um in every layer is still named as a gap} -body {
    verdict p_gap_wide
} -result {rings: p_gap_wide: p ring at 0.160 0.160 gap in tap at 4.500 2.000, gap in li1 at 4.500 2.000, gap in met1 at 4.500 2.000}

test rings-13 {a gap one step past 0.5 um leaves no ring} -body {
    verdict p_gap_wider
} -result {rings: p_gap_wider: no ring}

test rings-14 {of two gaps the lower is named, cut lower first} -body {
    verdict p_gaps_ab
} -result {rings: p_gaps_ab: p ring at 0.160 0.160 gap in met1 at 4.500 1.000}

test rings-15 {of two gaps the lower is named, cut upper first} -body {
    verdict p_gaps_ba
} -result {rings: p_gaps_ba: p ring at 0.160 0.160 gap in met1 at 4.500 1.000}

# ============================================================================
# Ties
# ============================================================================

test rings-16 {a VSS label on a metal1 island fails} -body {
    verdict p_wrong_net
} -result {rings: p_wrong_net: p ring at 0.160 0.160 not tied to VSS}

test rings-17 {a labelled metal1 ring without contacts to its tap fails} -body {
    verdict p_no_contacts
} -result {rings: p_no_contacts: p ring at 0.160 0.160 not tied to VSS}

test rings-18 {swapped supply labels fail both rings} -body {
    verdict pair_swapped
} -result {rings: pair_swapped: p ring at 0.160 0.160 not tied to VSS; n ring at 5.660 0.160 not tied to VDD}

test rings-19 {a stray VSS label before the ring's own passes} -body {
    verdict p_labels_ab
} -result {rings: p_labels_ab: p ring on VSS round 1 nfet gate}

test rings-20 {a stray VSS label after the ring's own passes} -body {
    verdict p_labels_ba
} -result {rings: p_labels_ba: p ring on VSS round 1 nfet gate}

test rings-21 {a VSS label on metal2, joined by a via, passes} -body {
    verdict p_label_met2
} -result {rings: p_label_met2: p ring on VSS round 1 nfet gate}

test rings-22 {a ring that reaches VSS only through a channel fails} -body {
    verdict p_through_channel
} -result {rings: p_through_channel: p ring at 0.160 0.160 not tied to VSS}

test rings-23 {a ring that reaches VSS only through a MIM capacitor fails} -body {
    verdict mim_through_cap
} -result {rings: mim_through_cap: p ring at 0.160 0.160 not tied to VSS}

test rings-24 {a p ring without a VSS label fails} -body {
    verdict p_no_label
} -result {rings: p_no_label: no VSS pin label}

test rings-25 {an n ring labelled VSS has no VDD label and fails} -body {
    verdict n_wrong_name
} -result {rings: n_wrong_name: no VDD pin label}

# ============================================================================
# Devices and wells
# ============================================================================

test rings-26 {an nfet outside the ring fails} -body {
    verdict p_device_outside
} -result {rings: p_device_outside: 1 nfet gate outside every p ring, first at 6.000 1.500}

test rings-27 {a MIM plate outside the ring fails} -body {
    verdict mim_outside
} -result {rings: mim_outside: 1 MIM unit outside every p ring, first at 6.000 1.000}

test rings-28 {a MIM plate up to the inner edge of the ring passes} -body {
    verdict mim_edge
} -result {rings: mim_edge: p ring on VSS round 1 MIM unit}

test rings-29 {a MIM plate one step into the ring fails} -body {
    verdict mim_over
} -result {rings: mim_over: 1 MIM unit outside every p ring, first at 4.500 1.000}

test rings-30 {of two plates outside the lower is named, upper drawn first} -body {
    verdict mim_two_out_ab
} -result {rings: mim_two_out_ab: 2 MIM units outside every p ring, first at 6.000 0.500}

test rings-31 {of two plates outside the lower is named, lower drawn first} -body {
    verdict mim_two_out_ba
} -result {rings: mim_two_out_ba: 2 MIM units outside every p ring, first at 6.000 0.500}

test rings-32 {a pfet in a p ring fails} -body {
    verdict p_holds_pfet
} -result {rings: p_holds_pfet: 1 pfet gate outside every n ring, first at 2.000 1.500}

test rings-33 {a gate without an implant fails} -body {
    verdict p_no_implant
} -result {rings: p_no_implant: 1 gate with no n or p implant, first at 2.000 1.500}

test rings-34 {an n ring outside its n-well fails} -body {
    verdict n_outside_well
} -result {rings: n_outside_well: n ring at 0.160 0.160 outside the n-well at 0.160 0.160}

test rings-35 {an n-well up to the outer edge of the ring passes} -body {
    verdict n_well_flush
} -result {rings: n_well_flush: n ring on VDD round 1 pfet gate}

test rings-36 {an n-well one step short of the ring fails} -body {
    verdict n_well_short
} -result {rings: n_well_short: n ring at 0.160 0.160 outside the n-well at 4.835 0.160}

test rings-37 {a pfet in a hole of the ring's n-well fails} -body {
    verdict n_well_hole
} -result {rings: n_well_hole: n ring at 0.160 0.160 holds 1 pfet gate outside its n-well, first at 2.000 1.500}

# ============================================================================
# Runs of all cases
# ============================================================================

test rings-38 {every case written is run, each once} -body {
    set written [lmap path [glob -directory $rings_cases *.gds] {file rootname [file tail $path]}]
    list [expr {[lsort $written] eq [lsort [concat $passing $failing]]}] \
        [expr {[dict size $lines] == [llength $written]}]
} -result {1 1}

test rings-39 {the cases that pass exit 0 together} -body {
    list [lindex $passed_run 0] [lindex [split [lindex $passed_run 1] \n] end]
} -result [list 0 "rings: [llength $passing] cells, 0 failed"]

test rings-40 {the cases that fail exit 1 together, each counted} -body {
    list [lindex $failed_run 0] [lindex [split [lindex $failed_run 1] \n] end]
} -result [list 1 "rings: [llength $failing] cells, [llength $failing] failed"]

# ============================================================================
# No ring, missing and garbled inputs
# ============================================================================

test rings-41 {a device without a ring fails} -body {
    verdict no_ring
} -result {rings: no_ring: no ring}

test rings-42 {an empty cell fails} -body {
    verdict empty
} -result {rings: empty: no ring}

test rings-43 {a file without the cell of its name fails} -body {
    verdict p_misnamed
} -match glob -result {rings: */p_misnamed.gds: no cell p_misnamed in the file, found other}

test rings-44 {a missing file fails} -body {
    rings [file join $rings_cases nokit.gds]
} -match glob -result {1 {rings: */nokit.gds: no such file
rings: 1 cell, 1 failed}}

test rings-45 {a file that is no GDS fails} -setup {
    set path [makeFile "not a stream" garbled.gds]
} -body {
    rings $path
} -cleanup {
    removeFile garbled.gds
} -match glob -result {1 {rings: */garbled.gds: not a readable GDS (*)
rings: 1 cell, 1 failed}}

test rings-46 {no file given fails} -body {
    rings
} -result {2 {rings: no GDS given (klayout -b -r cells/rings.py -rd gds=PATH)}}

test rings-47 {one bad cell among good ones fails the run} -body {
    rings [case p_good] [case p_gap_met1] [case n_good]
} -result {1 {rings: p_good: p ring on VSS round 1 nfet gate
rings: p_gap_met1: p ring at 0.160 0.160 gap in met1 at 4.500 2.000
rings: n_good: n ring on VDD round 1 pfet gate
rings: 3 cells, 1 failed}}

# ============================================================================
# Magic's extraction
# ============================================================================

# Magic joins the substrate under the nfet to the p taps, so the nfet's bulk
# node is the ring's tap. It is named VSS exactly when the check finds the
# tap tied to VSS, and otherwise after its lower-left corner in Magic's
# 0.005 um units (a_32_32# is 0.160 0.160).
test rings-48 {Magic puts the ring tap on VSS exactly when the check says tied} -body {
    set result {}
    foreach name {p_good p_wrong_net p_no_contacts} {
        lappend result $name [expr {![string match "*not tied*" [verdict $name]]}] [magic_bulks $name]
    }
    set result
} -result {p_good 1 VSS p_wrong_net 0 a_32_32# p_no_contacts 0 a_32_32#}

test rings-49 {Magic puts the n ring's well on VDD when the check says tied} -body {
    list [verdict n_good] [magic_bulks n_good]
} -result {{rings: n_good: n ring on VDD round 1 pfet gate} VDD}

# ============================================================================
# Built variants and the guard_ring_open fault
# ============================================================================

test rings-50 {every variant of the tree is built with closed, tied rings} -body {
    set outdir [makeDirectory rings_build]
    lassign [run_build [file join $root cells variants.tcl] $outdir] code output
    lassign [rings {*}[lmap name $variant_names {file join $outdir gds $name.gds}]] status output
    list $code $status [failures $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory rings_build
} -result [list 0 0 {} "rings: [llength $variant_names] cells, 0 failed"]

test rings-51 {the guard_ring_open patch opens every switch ring and nothing else} -body {
    set copy [makeDirectory rings_patched]
    file copy [file join $root cells] $copy
    exec patch -s -p1 -d $copy < [file join $root tests faults guard_ring_open.patch]
    set outdir [file join $copy build]
    lassign [run_build [file join $copy cells variants.tcl] $outdir $copy] code output
    lassign [rings {*}[lmap name $variant_names {file join $outdir gds $name.gds}]] status output
    list $code $status [failures $output] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory rings_patched
} -result [list 0 1 {{rings: tgate_wn112_wp112_l0p35_f14: p ring at 0.125 0.180 gap in li1 at 10.875 11.440, gap in met1 at 10.875 11.440} {rings: tgate_wn128_wp128_l0p35_f16: p ring at 0.125 0.180 gap in li1 at 12.155 11.440, gap in met1 at 12.155 11.440} {rings: tgate_wn12_wp12_l0p35_f3: p ring at 0.125 0.180 gap in li1 at 3.835 7.300, gap in met1 at 3.835 7.300} {rings: tgate_wn2_wp2_l0p35_f1: p ring at 0.125 0.180 gap in li1 at 2.555 5.460, gap in met1 at 2.555 5.460}} "rings: [llength $variant_names] cells, 4 failed"]

removeDirectory rings_cases
cleanupTests
