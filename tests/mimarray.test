# ----------------------------------------------------------------------------
# mimarray.test : MIM array generator and capacitance bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

load_generators
source [file join $root cells variants.tcl]

set kit_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""
    ? $env(PDK_ROOT) : "/opt/pdk"}]
set bench [file join $root benches mim_caps.sp]
set standins [file join $cases mimarray]

# ============================================================================
# Helpers
# ============================================================================

# The MIM arrays of the table, name -> groups
set table {}
dict for {name entry} $enamel::variants {
    if {[dict get $entry family] eq "mimarray"} {
        dict set table $name [dict get $entry params groups]
    }
}

proc good_array {args} {
    dict merge {u 6.175 groups {cs1p 10 cs1n 10}} $args
}

# Every pair holds two units, so an array needs half its units, rounded up
proc unit_pairs {groups} {
    set units 0
    foreach {group count} $groups {incr units $count}
    expr {($units + 1) / 2}
}

# Every shape of up to 2n + 1 rows and columns that holds the pairs, the
# fewest places first, then the least skew of the drawn array, then the
# fewer rows
proc brute_grid {groups u} {
    set needed [unit_pairs $groups]
    lassign [mimarray::pitch $u [expr {[llength $groups] / 2}]] px py
    set shapes {}
    for {set rows 1} {$rows <= 2 * $needed + 1} {incr rows} {
        for {set cols 1} {$cols <= 2 * $needed + 1} {incr cols} {
            if {$rows * $cols / 2 < $needed} continue
            set places [expr {($rows + 2) * ($cols + 2)}]
            set skew [expr {abs(($cols + 2) * $px - ($rows + 2) * $py)}]
            lappend shapes [list $places $skew $rows $cols]
        }
    }
    set shapes [lsort -integer -index 0 [lsort -real -index 1 [lsort -integer -index 2 $shapes]]]
    return [lrange [lindex $shapes 0] 2 3]
}

proc layout {groups {u 6.175}} {
    lassign [mimarray::grid $groups $u] rows cols
    list $rows $cols [mimarray::place $groups $rows $cols $u]
}

# Places of one owner, "" for the dummies
proc places_of {map owner} {
    set found {}
    dict for {place who} $map {
        if {$who eq $owner} {lappend found $place}
    }
    lsort $found
}

proc opposite {place rows cols} {
    lassign $place i j
    list [expr {$rows - 1 - $i}] [expr {$cols - 1 - $j}]
}

# Centroid in units of the pitch, from the array centre
proc centroid {map rows cols owner} {
    set sx 0.0
    set sy 0.0
    set places [places_of $map $owner]
    foreach place $places {
        lassign $place i j
        set sx [expr {$sx + $j - ($cols - 1) / 2.0}]
        set sy [expr {$sy + $i - ($rows - 1) / 2.0}]
    }
    set n [llength $places]
    list [expr {$sx / $n}] [expr {$sy / $n}]
}

proc distance {place rows cols px py} {
    lassign $place i j
    expr {hypot(($j - ($cols - 1) / 2.0) * $px, ($i - ($rows - 1) / 2.0) * $py)}
}

# Runs the bench in FOLDER on the given stand-in files behind a title line;
# returns {exit-code output}
proc bench_run {folder files} {
    global bench
    set channel [open $bench]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [list "mim_caps on stand-ins"]
    foreach file $files {lappend deck ".include $file"}
    set path [file join $folder mim_caps.sp]
    set channel [open $path w]
    puts $channel [join [concat $deck $lines] \n]
    close $channel
    spice_run $folder $path
}

proc spice_run {folder path} {
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $path 2>@1} output options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS"
            ? [lindex [dict get $options -errorcode] 2] : 255}]
    }
    list $code $output
}

# Printed figures, name -> value
proc figures {output} {
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S*)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc standin {name} {
    global standins
    file join $standins $name.spice
}

# ============================================================================
# Parameters and names
# ============================================================================

test mimarray-1 {a good array passes with u as a real} -body {
    mimarray::check [good_array]
} -result {u 6.175 groups {cs1p 10 cs1n 10}}

test mimarray-2 {a unit side of 1.0 um passes, 0.995 um fails} -body {
    list [dict get [mimarray::check [good_array u 1.0]] u] \
        [catch {mimarray::check [good_array u 0.995]} message] $message
} -result {1.0 1 {mimarray: u = 0.995 is below the least allowed 1.0}}

test mimarray-3 {a unit side of 20 um passes, 20.005 um fails} -body {
    list [dict get [mimarray::check [good_array u 20]] u] \
        [catch {mimarray::check [good_array u 20.005]} message] $message
} -result {20.0 1 {mimarray: unit side u = 20.005 is above the kit's largest MIM side 20.0 um}}

test mimarray-4 {a unit side off the 0.005 um grid fails} -body {
    lmap u {6.176 6.1725} {
        catch {mimarray::check [good_array u $u]} message
        set message
    }
} -result {{mimarray: unit side = 6.176 um is off the 0.005 um grid} {mimarray: unit side = 6.1725 um is off the 0.005 um grid}}

# An open brace cannot be written in a result, so that message is compared
test mimarray-5 {garbled group lists fail} -body {
    set open [format %c 123]
    set results [lmap groups {{a 2 b} {A 2} {1a 2} {a 2 a 3} {a 0} {a 2.5} {a two} {}} {
        list [catch {mimarray::check [good_array groups $groups]} message] $message
    }]
    lappend results [catch {mimarray::check [good_array groups "${open}a 2"]} message] \
        [expr {$message eq "mimarray: groups = '${open}a 2' is not a list of names and counts"}]
} -result {{1 {mimarray: groups = 'a 2 b' is not a list of names and counts}} {1 {mimarray: groups: 'A' is not a lower-case name}} {1 {mimarray: groups: '1a' is not a lower-case name}} {1 {mimarray: groups: a is listed twice}} {1 {mimarray: groups: a count 0 is below the least allowed 1}} {1 {mimarray: groups: a count '2.5' is not a whole number}} {1 {mimarray: groups: a count 'two' is not a whole number}} {1 {mimarray: groups = '' is not a list of names and counts}} 1 1}

test mimarray-6 {an unknown, missing or garbled parameter fails} -body {
    list [catch {mimarray::check [good_array w 3]} one] $one \
        [catch {mimarray::check {u 6.175}} two] $two \
        [catch {mimarray::check [good_array u 6.175um]} three] $three
} -result {1 {mimarray: unknown parameter w} 1 {mimarray: parameter groups is missing} 1 {mimarray: u = '6.175um' is not a number}}

test mimarray-7 {the name holds the unit side and every group with its count} -body {
    list [enamel::variant_name mimarray {u 6.175 groups {cs1p 10 cs1n 10 cf1p 25 cf1n 25}}] \
        [enamel::variant_name mimarray {u 20 groups {a 1}}]
} -result {mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25 mimarray_u20_a1}

# Tcl would read 010 as octal 8 where the kit reads m = 010 as 10, so only
# plain decimal counts pass
test mimarray-8 {counts written 010, 0x4 or +2 are refused} -body {
    lmap count {010 0x4 +2} {
        list [catch {mimarray::check [good_array groups [list a $count]]} message] $message
    }
} -result {{1 {mimarray: groups: a count '010' is not a whole number}} {1 {mimarray: groups: a count '0x4' is not a whole number}} {1 {mimarray: groups: a count '+2' is not a whole number}}}

# ============================================================================
# Pitch and pairs
# ============================================================================

# Across, u + 2 x 1.35 clearance + 0.34 track + (g + 1) x 0.64 track pitch:
#   g = 4: 6.175 + 2.70 + 0.34 + 3.20 = 12.415
#   g = 8: 6.175 + 2.70 + 0.34 + 5.76 = 14.975
# Along, u + 1.35 + 0.14 enclosure + 0.55 + 0.40 shield + 0.36 bus
# + (g - 1) x 0.66 bus pitch:
#   g = 4: 6.175 + 2.80 + 1.98 = 10.955
#   g = 8: 6.175 + 2.80 + 4.62 = 13.595
# One group of 1 um units: 1 + 2.70 + 0.34 + 1.28 = 5.32 by 1 + 2.80 = 3.80
test mimarray-9 {pitch for 4 and 8 groups and for one group} -body {
    list [mimarray::pitch 6.175 4] [mimarray::pitch 6.175 8] [mimarray::pitch 1.0 1]
} -result {{12.415 10.955} {14.975 13.595} {5.320 3.800}}

# 5 + 5 + 12 + 12 + one pair for the two Cf1 halves of 25; 5 + 5 + 2 x 2.5
# rounded down + 4 x 1; 9 + 9 for cc; 1 + 1 for cm and one pair for cr
test mimarray-10 {pairs needed, odd groups sharing pairs} -body {
    concat [lmap groups [dict values $table] {mimarray::pairs_needed $groups}] \
        [mimarray::pairs_needed {a 1}] [mimarray::pairs_needed {a 1 b 1 c 1}] \
        [mimarray::pairs_needed {a 3 b 5}]
} -result {35 19 18 3 1 2 4}

# ============================================================================
# Grid
# ============================================================================

# The 36 units of the Miller array fill 6 x 6 in 64 places, the fewest.
# The six of the CMFB array fit 2 x 3 or 3 x 2 in 20 places, 62.075 by
# 43.820 um or 49.660 by 54.775 um, so 3 x 2 is the squarer.
test mimarray-11 {the table arrays take 10 x 7, 8 x 5, 6 x 6 and 3 x 2 units} -body {
    lmap groups [dict values $table] {mimarray::grid $groups 6.175}
} -result {{10 7} {8 5} {6 6} {3 2}}

test mimarray-12 {the grid is the least and squarest of every shape} -body {
    set lists [concat [dict values $table] {
        {a 1} {a 2 b 2} {a 1 b 1 c 1} {a 3 b 3} {a 14} {a 10 b 12}
        {a 2 b 4 c 8} {a 39 b 39} {a 50 b 50 c 1} {a 7 b 7 c 7 d 7 e 7}
    }]
    set wrong {}
    foreach groups $lists {
        foreach u {1.0 6.175 20.0} {
            set got [mimarray::grid $groups $u]
            set want [brute_grid $groups $u]
            if {$got ne $want} {lappend wrong "$groups at $u: $got, not $want"}
        }
    }
    list [llength $lists] $wrong
} -result {14 {}}

# Two groups, px 11.135 and py 9.635. 2 x 3 and 3 x 2 both take 20 places;
# 2 rows are 55.675 wide and 38.540 high (17.135 apart), 3 rows 44.540 and
# 48.175 (3.635 apart), so the later shape wins.
test mimarray-13 {a tie in places goes to the squarer shape with more rows} -body {
    mimarray::grid {a 3 b 3} 6.175
} -result {3 2}

# 39 pairs fit 6 x 13, 8 x 10, 10 x 8 and 13 x 6, all of 120 places, with
# skews of 89.945, 37.270, 4.270 and 55.445 um, so 13 x 6, found last,
# loses to 10 x 8.
test mimarray-14 {a tie in places goes to the squarer shape with fewer rows} -body {
    mimarray::grid {a 39 b 39} 6.175
} -result {10 8}

# ============================================================================
# Placement
# ============================================================================

test mimarray-15 {every group gets exactly its count, the rest are dummies} -body {
    lmap groups [concat [dict values $table] {{a 1} {a 2 b 1 c 1 d 1} {a 10 b 12} {a 39 b 39}}] {
        lassign [layout $groups] rows cols map
        set counts {}
        set units 0
        foreach {group count} $groups {
            lappend counts [expr {[llength [places_of $map $group]] == $count}]
            incr units $count
        }
        list [lsort -unique $counts] \
            [expr {[llength [places_of $map ""]] == $rows * $cols - $units}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test mimarray-16 {every group of even count is centred exactly} -body {
    set centres {}
    foreach groups [concat [dict values $table] {{a 10 b 12} {a 2 b 4 c 8}}] {
        lassign [layout $groups] rows cols map
        foreach {group count} $groups {
            if {$count % 2 == 0} {lappend centres [centroid $map $rows $cols $group]}
        }
    }
    lsort -unique $centres
} -result {{0.0 0.0}}

# In the CMFB array crp and crn take the innermost pair, left and right of
# the centre. With two couples of odd groups, c and d take the innermost
# pair and e and f the next.
test mimarray-17 {two odd groups share a pair and their centroids are opposite} -body {
    lassign [dict values $table] first_integrator second_integrator miller cmfb
    set six {a 4 b 4 c 1 d 1 e 1 f 1}
    set shared {}
    foreach {groups one two} [list $cmfb crp crn $six c d $six e f $first_integrator cf1p cf1n] {
        lassign [layout $groups] rows cols map
        set here [centroid $map $rows $cols $one]
        set there [centroid $map $rows $cols $two]
        set across 0
        foreach place [places_of $map $one] {
            if {[dict get $map [opposite $place $rows $cols]] eq $two} {incr across}
        }
        lappend shared $across $here $there \
            [expr {[lindex $here 0] == -[lindex $there 0] && [lindex $here 1] == -[lindex $there 1]}]
    }
    set shared
} -result {1 {-0.5 0.0} {0.5 0.0} 1 1 {0.0 -0.5} {0.0 0.5} 1 1 {-1.0 -0.5} {1.0 0.5} 1 1 {0.0 -0.02} {0.0 0.02} 1}

# b and c share the innermost pair, d the next with a dummy
test mimarray-18 {a last odd group stands opposite a dummy} -body {
    lassign [layout {a 2 b 1 c 1 d 1}] rows cols map
    set d [places_of $map d]
    list $rows $cols $d [dict get $map [opposite [lindex $d 0] $rows $cols]] \
        [places_of $map ""] [places_of $map b] [places_of $map c]
} -result {3 2 {{0 0}} {} {{2 1}} {{1 0}} {{1 1}}}

# The centre of an odd by odd grid is in no pair and stays a dummy
test mimarray-19 {spare places are dummies on the outermost pairs} -body {
    lmap groups [list [lindex [dict values $table] 1] {a 10 b 12} {a 14} {a 2 b 4 c 8}] {
        lassign [layout $groups] rows cols map
        lassign [mimarray::pitch 6.175 [expr {[llength $groups] / 2}]] px py
        set centre [list [expr {($rows - 1) / 2.0}] [expr {($cols - 1) / 2.0}]]
        set dummies {}
        set active {}
        dict for {place owner} $map {
            lassign $place i j
            if {$i == [lindex $centre 0] && $j == [lindex $centre 1]} continue
            if {$owner eq ""} {
                lappend dummies [distance $place $rows $cols $px $py]
            } else {
                lappend active [distance $place $rows $cols $px $py]
            }
        }
        set outermost [expr {[llength $dummies] == 0
            || [tcl::mathfunc::min {*}$dummies] >= [tcl::mathfunc::max {*}$active] - 1e-9}]
        list [llength $dummies] $outermost
    }
} -result {{2 1} {2 1} {0 1} {0 1}}

# Whole pairs go c b c a c b c by lag, in either order. b takes the second
# pair, at both ends of the middle row, and a the fourth.
test mimarray-20 {the group that lags most gets the next pair, in either order} -body {
    lmap groups {{a 2 b 4 c 8} {c 8 b 4 a 2}} {
        lassign [layout $groups] rows cols map
        list $rows $cols [places_of $map a] [places_of $map b]
    }
} -result {{5 3 {{1 2} {3 0}} {{0 0} {2 0} {2 2} {4 2}}} {5 3 {{1 2} {3 0}} {{0 0} {2 0} {2 2} {4 2}}}}

test mimarray-21 {with equal lags the first listed group leads, so a reversed list swaps the names} -body {
    lassign [layout {a 4 b 4}] rows cols forward
    lassign [layout {b 4 a 4}] rows cols backward
    list [expr {$forward eq [string map {a b b a} $backward]}] \
        [places_of $forward a] [places_of $backward b]
} -result {1 {{0 0} {1 0} {2 1} {3 1}} {{0 0} {1 0} {2 1} {3 1}}}

test mimarray-22 {a grid too small for the pairs fails} -body {
    list [catch {mimarray::place {a 4 b 4} 2 2 6.175} one] $one \
        [catch {mimarray::place {a 10} 3 3 6.175} two] $two \
        [dict size [mimarray::place {a 8} 3 3 6.175]]
} -result {1 {mimarray: 2 x 2 places hold 2 pairs, 4 needed} 1 {mimarray: 3 x 3 places hold 4 pairs, 5 needed} 9}

# ============================================================================
# Map and netlist
# ============================================================================

# D is the dummy, so the fourth group is E
test mimarray-23 {the map has a legend, a dummy ring and the top row first} -body {
    set map {{0 0} r {0 1} s {0 2} t {1 0} p {1 1} {} {1 2} q}
    mimarray::map_lines {p 1 q 1 r 1 s 1 t 1} $map 2 3
} -result {{A p, B q, C r, E s, F t, D dummy} {D D D D D} {D A D B D} {D C E F D} {D D D D D}}

# Letters run out after Y, so a 26th group is refused
test mimarray-24 {a 26th group is refused by the check and by the map} -body {
    set groups [concat {*}[lmap letter [split abcdefghijklmnopqrstuvwxyz {}] {list $letter 2}]]
    lassign [layout $groups] rows cols map
    list [catch {mimarray::check [good_array groups $groups]} one] $one \
        [catch {mimarray::map_lines $groups $map $rows $cols} two] $two
} -result {1 {mimarray: 26 groups, the placement map has letters for 25} 1 {mimarray: group z has no letter in the placement map}}

test mimarray-25 {ports in group order with VSS last and one MIM a group} -body {
    mimarray::netlist x {u 6.175 groups {ccp 4 ccn 4 cmp 1}}
} -result {{{CCP_T inout} {CCP_B inout} {CCN_T inout} {CCN_B inout} {CMP_T inout} {CMP_B inout} {VSS inout}} {{CCP sky130_fd_pr__cap_mim_m3_1 CCP_T CCP_B 6.175 6.175 4} {CCN sky130_fd_pr__cap_mim_m3_1 CCN_T CCN_B 6.175 6.175 4} {CMP sky130_fd_pr__cap_mim_m3_1 CMP_T CMP_B 6.175 6.175 1}}}

# ============================================================================
# Drawing
# ============================================================================

set built [makeDirectory mimarray_build]
lassign [run_build [file join $standins variants.tcl] $built] built_code built_output

test mimarray-26 {a two-group array and the CMFB array build with Magic DRC 0} -body {
    list $built_code [lsearch -all -inline [split $built_output \n] "build: *"]
} -result {0 {{build: mimarray_u6p175_a2_b2: map A a, B b, D dummy} {build: mimarray_u6p175_a2_b2: map D D D D} {build: mimarray_u6p175_a2_b2: map D B A D} {build: mimarray_u6p175_a2_b2: map D A B D} {build: mimarray_u6p175_a2_b2: map D D D D} {build: mimarray_u6p175_a2_b2: Magic DRC 0} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map A cmp, B cmn, C crp, E crn, D dummy} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map D D D D} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map D B A D} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map D C E D} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map D A B D} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: map D D D D} {build: mimarray_u6p175_cmp2_cmn2_crp1_crn1: Magic DRC 0}}}

removeDirectory mimarray_build

# ============================================================================
# Capacitance bench
# ============================================================================

# Each instance of the bench is a variant of the table with t_GROUP, b_GROUP
# and 0 on its ports, and every group of the table is driven in turn
test mimarray-27 {the bench holds every table array on its own ports} -body {
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set joined [string map [list "\n+" " "] $text]
    set instances {}
    foreach line [split $joined \n] {
        if {[string match -nocase x* $line]} {
            dict set instances [lindex $line end] [lrange $line 1 end-1]
        }
    }
    set wrong {}
    set all {}
    dict for {name groups} $table {
        set nodes [lmap port [lindex [mimarray::netlist $name [list u 6.175 groups $groups]] 0] {
            regsub {^(\w+)_([TB])$} [lindex $port 0] {\2_\1} node
            expr {$node eq "VSS" ? 0 : [string tolower $node]}
        }]
        if {![dict exists $instances $name] || [dict get $instances $name] ne $nodes} {
            lappend wrong $name
        }
        foreach {group count} $groups {
            lappend all $group
            foreach plate {t b} {
                if {![regexp -line "^v${plate}_$group\\s+${plate}_$group\\s+0\\s" $text]} {
                    lappend wrong v${plate}_$group
                }
            }
        }
    }
    regexp -line {^foreach group (.*)$} $text -> driven
    list [dict size $instances] $wrong [expr {$driven eq $all}]
} -result {4 {} 1}

# Stand-in values in fF, group, top and bottom, the top and bottom with the
# couplings CS1P_T-CS1N_T 0.5, CS1P_B-CF1N_T 0.25, CU2P_T-CU2N_B 0.3,
# CX2P_B-CD2N_B 0.2, CCP_T-CCN_T 0.4 and CMN_T-CRP_B 0.15 added
set hand {
    cs1p  {800.8  1.7  21.25}
    cs1n  {799.2  1.8  22}
    cf1p  {2000   2.5  51}
    cf1n  {2004   2.85 52}
    cf2p  {801.6  1.4  23}
    cf2n  {800    1.5  24}
    cu2p  {400    1.1  11}
    cu2n  {401    0.9  12.3}
    cx2p  {160.8  0.4  5.2}
    cx2n  {159.6  0.45 5.5}
    cd2p  {160    0.5  6}
    cd2n  {160.4  0.55 6.7}
    ccp   {1441.8 3.5  40}
    ccn   {1439.4 3.7  41.5}
    cmp   {160.4  0.6  6}
    cmn   {159.8  0.8  6.3}
    crp   {80     0.32 3.55}
    crn   {80.1   0.33 3.6}
}

proc hand_value {group} {
    global hand
    expr {double([lindex [dict get $hand $group] 0])}
}

proc drawn_count {group} {
    global table
    dict get [dict merge {*}[dict values $table]] $group
}

# Figures from the stand-in values and the drawn counts of the table
proc hand_figures {} {
    global hand
    set wanted {}
    dict for {group values} $hand {
        lassign $values value top bottom
        dict set wanted c_$group $value
        dict set wanted top_$group $top
        dict set wanted bottom_$group $bottom
    }
    dict set wanted unit_ff [expr {([hand_value cf1p] + [hand_value cf1n])
        / double([drawn_count cf1p] + [drawn_count cf1n])}]
    dict set wanted a1p [expr {[hand_value cs1p] / [hand_value cf1p]}]
    dict set wanted a1n [expr {[hand_value cs1n] / [hand_value cf1n]}]
    foreach {name group base} {
        a1p cs1p cf1p  a1n cs1n cf1n  u2p cu2p cf2p  u2n cu2n cf2n
        x2p cx2p cf2p  x2n cx2n cf2n  d2p cd2p cf2p  d2n cd2n cf2n
    } {
        set drawn [expr {double([drawn_count $group]) / [drawn_count $base]}]
        dict set wanted ${name}_err_pct \
            [expr {([hand_value $group] / [hand_value $base] / $drawn - 1) * 100}]
    }
    foreach {name p n} {cs1 cs1p cs1n  cf1 cf1p cf1n  cf2 cf2p cf2n  cc ccp ccn} {
        dict set wanted ${name}_pn_pct [expr {([hand_value $p] / [hand_value $n] - 1) * 100}]
    }
    return $wanted
}

# Figures that differ from the hand values by more than the six digits
# printed, or are missing, unexpected or not a number
proc figure_misses {got wanted} {
    set wrong {}
    dict for {name value} $wanted {
        if {![dict exists $got $name]} {
            lappend wrong "$name missing"
            continue
        }
        set printed [dict get $got $name]
        if {![regexp {^-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$} $printed]
            || abs($printed - $value) > 1e-5 * abs($value) + 1e-9} {
            lappend wrong "$name = $printed, not $value"
        }
    }
    foreach name [dict keys $got] {
        if {![dict exists $wanted $name]} {lappend wrong "$name unexpected"}
    }
    return $wrong
}

set bench_folder [makeDirectory mim_caps]
set good_standins [lmap name [dict keys $table] {standin $name}]

# Cs1 is 0.1 % high in the p half and 0.1 % low in the n half, and Cf1 0.2 %
# high in the n half, so a1p reads +0.1 % and a1n -0.299 %
test mimarray-28 {every bench figure matches the stand-in capacitors} -body {
    lassign [bench_run $bench_folder $good_standins] code output
    set got [figures $output]
    list $code [dict size $got] [figure_misses $got [hand_figures]]
} -result {0 69 {}}

test mimarray-29 {the stand-in ratio errors have both signs and the plates differ} -body {
    set wanted [hand_figures]
    list [format %.4f [dict get $wanted a1p_err_pct]] [format %.4f [dict get $wanted a1n_err_pct]] \
        [expr {[dict get $wanted top_cs1p] != [dict get $wanted bottom_cs1p]}] \
        [format %.2f [dict get $wanted unit_ff]]
} -result {0.1000 -0.2994 1 80.08}

# The bench names the arrays X1 to X4 in the order of the table
test mimarray-30 {each missing array stops the bench before any figure} -body {
    set index 0
    lmap name [dict keys $table] {
        set files [lreplace $good_standins $index $index]
        incr index
        lassign [bench_run $bench_folder $files] code output
        list $code [dict size [figures $output]] \
            [regexp "unknown subckt: x$index .* $name" $output]
    }
} -result {{1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test mimarray-31 {an array one port short stops the bench before any figure} -body {
    lassign [bench_run $bench_folder [concat [lrange $good_standins 0 2] [standin short_ports]]] code output
    list $code [dict size [figures $output]] \
        [regexp {Too many parameters for subcircuit type "mimarray_u6p175_cmp2_cmn2_crp1_crn1"} $output]
} -result {1 0 1}

# Ratios against an open Cf2p divide by zero and are left unprinted
test mimarray-32 {an open group reads 0 fF and leaves its ratios unprinted} -body {
    set files [lreplace $good_standins 1 1 [standin open_cf2p]]
    lassign [bench_run $bench_folder $files] code output
    set got [figures $output]
    list [dict get $got c_cf2p] [dict get $got cf2_pn_pct] \
        [lmap name {u2p_err_pct x2p_err_pct d2p_err_pct u2n_err_pct} {dict exists $got $name}]
} -result {0 -100 {0 0 0 1}}

removeDirectory mim_caps

# ============================================================================
# Unit value with the kit
# ============================================================================

proc coefficient_file {kit_root} {
    file join $kit_root sky130A libs.tech ngspice r+c res_typical__cap_typical__lin.spice
}

# Area and perimeter coefficients of cap_mim_m3_1
proc kit_coefficients {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach name {camimc cpmimc} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "mimarray.test: no $name in $path"
        }
        lappend found $value
    }
    return $found
}

# One unit of 6.175 um, as the bench measures it, in fF
proc kit_unit {kit_root folder} {
    set path [file join $folder unit.sp]
    set channel [open $path w]
    puts $channel [join [list \
        "mim unit" \
        ".lib $kit_root/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        "X1 t b sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175" \
        "vt t 0 dc 0 ac 1" \
        "vb b 0 dc 0 ac 0" \
        ".control" \
        "set num_threads = 1" \
        "ac lin 1 1meg 1meg" \
        "let unit = imag(i(vb)) / (2 * pi * 1e6) * 1e15" \
        "echo unit_ff = \$&unit" \
        ".endc" \
        ".end"] \n]
    close $channel
    lassign [spice_run $folder $path] code output
    if {$code || ![regexp -line {^unit_ff = (\S+)$} $output -> unit]
        || ![string is double -strict $unit]} {
        error "mimarray.test: no unit value from the kit, exit $code"
    }
    return $unit
}

# The combined model of the kit has an area term only, on a side 0.15 um
# wider, so the two agree to about 1 %
test mimarray-33 {one unit in the kit is within 5 % of its area and perimeter} -body {
    lassign [kit_coefficients [coefficient_file $kit_root]] area perimeter
    set estimate [expr {($area * 6.175 * 6.175 + $perimeter * 2 * (6.175 + 6.175)) * 1e15}]
    set unit [kit_unit $kit_root [makeDirectory mim_unit]]
    removeDirectory mim_unit
    expr {$estimate > 0 && $unit > 0 && abs($unit / $estimate - 1) < 0.05}
} -result 1

test mimarray-34 {a missing kit fails the unit check} -body {
    set folder [makeDirectory mim_nokit]
    list [catch {kit_coefficients [coefficient_file /nonexistent/nokit]} one] \
        [string match {couldn't open "/nonexistent/nokit/*": no such file or directory} $one] \
        [catch {kit_unit /nonexistent/nokit $folder} two] $two
} -cleanup {
    removeDirectory mim_nokit
} -result {1 1 1 {mimarray.test: no unit value from the kit, exit 1}}

test mimarray-35 {a garbled coefficient fails the unit check} -body {
    list [catch {kit_coefficients [file join $standins garbled_coefficients.spice]} message] \
        [string match {mimarray.test: no cpmimc in *} $message]
} -result {1 1}

cleanupTests
