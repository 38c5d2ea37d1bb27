# Pin access of our own LEF cases against their GDS outlines

source [file join [file dirname [file normalize [info script]]] common.tcl]

test cases-1.1 {pins on the edge, free of obstruction, size equal to the outline} -body {
    verdict pass 0
} -result ok

test cases-2.1 {a pin that stops inside the outline fails} -body {
    verdict pin_inside 1 "violation reach: PIN a"
} -result ok

test cases-2.2 {a pin under an obstruction on its own layer fails} -body {
    verdict pin_covered 1 "violation covered: PIN a on Metal5"
} -result ok

test cases-2.3 {a size 0.1 um larger than the outline fails} -body {
    verdict size_differs 1 "violation size:"
} -result ok

test cases-2.4 {an origin 0.1 um off the outline fails} -body {
    verdict origin_moved 1 "violation size:"
} -result ok

test cases-2.5 {a pin without USE fails} -body {
    verdict no_use 1 "violation kind: PIN a"
} -result ok

# checks that cannot run

test cases-3.1 {a RECT of three numbers is an unparsed line} -body {
    verdict unparsed 2 "lef_pins: FAIL, cannot check: line 29"
} -result ok

test cases-3.2 {a GDS cell without prBoundary} -body {
    verdict no_boundary 2 "lef_pins: FAIL, cannot check:"
} -result ok

test cases-3.3 {a missing LEF} -body {
    lassign [runPins [file join $::cases missing.lef] [file join $::drawn pass.gds]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {2 {lef_pins: FAIL, cannot check: cannot read *missing.lef*}}

cleanupTests
