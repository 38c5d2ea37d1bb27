# Runs every tests/rules/*.test and exits non-zero on any failure

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# tcltest clears its counts when it prints the summary, so we copy them in
# the hook, which runs just before that.
set counts {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    set ::counts [array get ::tcltest::numTests]
}

set troubled [tcltest::runAllTests]

set passed [dict get $counts Passed]
set failed [dict get $counts Failed]

# A test file that stops with an error has run only part of its tests.
if {$troubled && $failed == 0} {
    set failed 1
}
if {[dict get $counts Skipped] > 0} {
    puts "rules: [dict get $counts Skipped] skipped (known misses)"
}
puts "rules: $passed passed, $failed failed"
exit [expr {$failed > 0}]
