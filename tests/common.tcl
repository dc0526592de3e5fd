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
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 255 $output]
    }
    return [list 0 $output]
}
