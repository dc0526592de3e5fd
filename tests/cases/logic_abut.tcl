# ----------------------------------------------------------------------------
# logic_abut.tcl : every built cell of a folder, abutted in one row
# ----------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile sky130A.magicrc tests/cases/logic_abut.tcl
# with ENAMEL_OUT naming the build folder

set name logic_abutted
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells conventions.tcl]

proc fail {message} {
    puts stderr "abut: $message"
    exit 1
}

if {![info exists env(ENAMEL_OUT)]} {
    fail "ENAMEL_OUT is not set"
}
set cells [lsort [glob -nocomplain -directory $env(ENAMEL_OUT)/mag *.mag]]
if {[llength $cells] < 2} {
    fail "fewer than two cells in $env(ENAMEL_OUT)/mag"
}

units internal
snap internal
drc euclidean on
drc style drc(full)

# Each cell is placed at the right edge of the one before
cd $env(ENAMEL_OUT)/mag
cellname create $name
load $name
set x 0
foreach path $cells {
    box values $x 0 $x 0
    if {[catch {getcell [file rootname [file tail $path]]} message]} {
        fail "$path: $message"
    }
    set x [lindex [box values] 2]
}

set count 0
foreach error [enamel::drc_errors] {
    lassign $error boxes why
    incr count $boxes
    puts "abut: $name: $boxes x $why"
}
puts "abut: $name: [llength $cells] cells, [format %.2f [expr {$x * 0.005}]] um, Magic DRC $count"
quit -noprompt
