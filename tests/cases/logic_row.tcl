# ----------------------------------------------------------------------------
# logic_row.tcl : an inverter, a NAND2 and a NOR2 in one ring pair
# ----------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile sky130A.magicrc tests/cases/logic_row.tcl
# with ENAMEL_OUT naming the folder for the GDS

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set name logic_row

proc fail {message} {
    puts stderr "row: $message"
    exit 1
}

if {![info exists env(ENAMEL_OUT)]} {
    fail "ENAMEL_OUT is not set"
}
set outdir $env(ENAMEL_OUT)

units internal
snap internal
drc euclidean on
drc style drc(full)

if {[catch {
    source $top/cells/conventions.tcl
    enamel::load_families
    logic::row $name {
        {gate inv   wn 1 wp 2 l 0.35 f 1}
        {gate nand2 wn 2 wp 2 l 0.35 f 1}
        {gate nor2  wn 1 wp 4 l 0.35 f 1}
    }
} message]} {
    fail "$name: $message"
}

set count 0
foreach error [enamel::drc_errors] {
    lassign $error boxes why
    incr count $boxes
    puts "row: $name: $boxes x $why"
}
puts "row: $name: Magic DRC $count"
gds write $outdir/$name.gds
quit -noprompt
