# ----------------------------------------------------------------------------
# logic_extract.tcl : SPICE of every built cell of a folder
# ----------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile sky130A.magicrc tests/cases/logic_extract.tcl
# with ENAMEL_OUT naming the build folder; writes ENAMEL_OUT/NAME.spice

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

if {![info exists env(ENAMEL_OUT)]} {
    fail "ENAMEL_OUT is not set"
}
set outdir $env(ENAMEL_OUT)
set cells [lsort [glob -nocomplain -directory $outdir/mag *.mag]]
if {![llength $cells]} {
    fail "no cells in $outdir/mag"
}

cd $outdir/mag
foreach path $cells {
    set name [file rootname [file tail $path]]
    if {[catch {
        load $name
        extract all
        ext2spice lvs
        ext2spice -o $outdir/$name.spice
    } message]} {
        fail "$name: $message"
    }
}
quit -noprompt
