# ----------------------------------------------------------------------------
# build.tcl : draw every variant in Magic and write GDS
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
set table  [expr {[info exists env(ENAMEL_VARIANTS)] ? $env(ENAMEL_VARIANTS) : "$top/cells/variants.tcl"}]
set outdir [expr {[info exists env(ENAMEL_OUT)] ? $env(ENAMEL_OUT) : "$top/build"}]
set only   [expr {[info exists env(ENAMEL_ONLY)] ? $env(ENAMEL_ONLY) : ""}]

proc fail {message} {
    puts stderr "build: $message"
    exit 1
}

# Table and parameter checks before anything is drawn
if {[catch {
    source $top/cells/conventions.tcl
    enamel::load_families
    source $table
    dict for {name entry} $enamel::variants {
        [dict get $entry family]::check [dict get $entry params]
    }
} message]} {
    fail $message
}

file mkdir $outdir/gds $outdir/mag
units internal
snap internal
drc euclidean on
drc style drc(full)

dict for {name entry} $enamel::variants {
    if {$only ne "" && $name ni $only} continue
    if {[catch {[dict get $entry family]::draw $name [dict get $entry params]} message]} {
        fail "$name: $message"
    }
    set count 0
    foreach error [enamel::drc_errors] {
        lassign $error boxes why x y
        incr count $boxes
        puts "build: $name: $boxes x $why at $x $y"
    }
    puts "build: $name: Magic DRC $count"
    cd $outdir/mag
    save $name
    cd $top
    gds write $outdir/gds/$name.gds
}
quit -noprompt
