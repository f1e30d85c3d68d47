# tcltest runner for the measurement scripts

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here .. build tests]
file mkdir [configure -tmpdir]
source [file join $here common.tcl]

# source every test file in this interpreter so the counts add up
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "tcltest: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
