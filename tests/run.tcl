package require tcltest
namespace import ::tcltest::*

# Runs every .test file here and ends with one line of counts.
configure -testdir [file dirname [file normalize [info script]]] -tmpdir /tmp -singleproc 1
set passed 0
set failed 0
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> one two]} {
        incr passed $one
        incr failed $two
    } else {
        puts "[file tail $file]: no count of tests"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
