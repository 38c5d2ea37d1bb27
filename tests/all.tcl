# Runs every *.test in one folder of tests/ and exits non-zero on any failure
# usage: tclsh tests/all.tcl FOLDER [tcltest options]

package require tcltest 2.5

set suite [lindex $argv 0]
set here [file join [file dirname [file normalize [info script]]] $suite]
if {$suite eq "" || ![file isdirectory $here]} {
    puts stderr "usage: tclsh tests/all.tcl FOLDER, where FOLDER holds *.test files"
    exit 2
}
tcltest::configure -testdir $here -singleproc 1 {*}[lrange $argv 1 end]

# tcltest clears its counts when it prints the summary, so we copy them in
# the hook, which runs just before that.
set counts {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    set ::counts [array get ::tcltest::numTests]
}

set troubled [tcltest::runAllTests]

set passed [dict get $counts Passed]
set failed [dict get $counts Failed]

# A test file that stops with an error has run only part of its tests, so
# it counts as a failure of its own.
if {$troubled && $failed == 0} {
    set failed 1
}
if {$passed == 0 && $failed == 0} {
    puts "$suite: no test ran"
    set failed 1
}
if {[dict get $counts Skipped] > 0} {
    puts "$suite: [dict get $counts Skipped] skipped (known misses or unmet constraints)"
}
puts "$suite: $passed passed, $failed failed"
exit [expr {$failed > 0}]
