# ----------------------------------------------------------------------------
# all.tcl : run every test file and print the totals
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enamel-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch -verbose e

# Each file's cleanupTests hands its counts to the hook. A skipped test
# counts as failed, because no test here is meant to be skipped, and so
# does a test file that stops with an error.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed [expr {$numTests(Failed) + $numTests(Skipped)}]
}

foreach file [lsort [glob -directory $here *.test]] {
    puts [file tail $file]
    if {[catch {source $file} message]} {
        puts "[file tail $file]: stopped with an error: $message"
        incr failed
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
