# ----------------------------------------------------------------------------
# common.tcl : paths and helpers for the test files
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Pure-Tcl view of the generators, as Magic loads them
proc load_generators {} {
    global root
    if {[namespace exists ::enamel]} {
        foreach family [dict keys $::enamel::families] {
            namespace delete ::$family
        }
        namespace delete ::enamel
    }
    source [file join $root cells conventions.tcl]
    enamel::load_families
}

# Runs the layout build of a tree (this one unless given) on a variants
# table; returns {exit-code output}
proc run_build {table outdir {tree ""}} {
    global root env
    if {$tree eq ""} {set tree $root}
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env]
    set env(ENAMEL_VARIANTS) $table
    set env(ENAMEL_OUT) $outdir
    set code [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $tree cells build.tcl] 2>@1
    } output options]
    array unset env ENAMEL_*
    if {$code} {
        return [list [child_code $options] $output]
    }
    return [list 0 $output]
}

# ============================================================================
# Benches on stand-ins
# ============================================================================

# Exit code of a failed exec from its options, 255 when no child ended
proc child_code {options} {
    set status [dict get $options -errorcode]
    expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 255}
}

# Netlists benches/NAME.sch in a copy of the tree, so that build/ lands
# there; returns {exit-code output}
proc netlist_bench {tree name} {
    global root
    file mkdir [file join $tree benches]
    file copy [file join $root cells] [file join $root blocks] $tree
    file copy [file join $root benches $name.sch] [file join $tree benches]
    set code [catch {
        exec sh [file join $tree cells netlist.sh] --bench $name 2>@1
    } output options]
    if {$code} {set code [child_code $options]}
    list $code $output
}

# Writes DECK's lines after its title behind a title, VDD and the given
# lines, runs it in FOLDER; returns {exit-code output}
proc standin_run {folder deck name lines} {
    set channel [open $deck]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join [concat [list "$name on stand-ins" ".param vdd = 1.2"] $lines $body] \n]
    close $channel
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $path 2>@1} output options]
    cd $here
    if {$code} {set code [child_code $options]}
    list $code $output
}

# Printed lines, name -> text as printed
proc printed {output} {
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (.*)$} $output] {
        dict set found $name $value
    }
    return $found
}

# ngspice prints some figures with an upper-case exponent
proc finite {value} {
    regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value
}

# Printed figures, name -> value; a figure printed empty or not as a
# finite number is refused in the name of the test file
proc printed_figures {file output} {
    dict map {name value} [printed $output] {
        if {![finite $value]} {error "$file: $name printed as '$value'"}
        set value
    }
}

# Figures of a run {exit-code output}; a failed run or an ngspice error is
# refused as well
proc run_figures {file run} {
    lassign $run code output
    if {$code} {error "$file: ngspice exit $code\n$output"}
    if {[regexp -line {^Error.*$} $output line]} {error "$file: $line"}
    printed_figures $file $output
}

