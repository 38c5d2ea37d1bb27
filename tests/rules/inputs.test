# Layouts that cannot be checked must fail

source [file join [file dirname [file normalize [info script]]] common.tcl]

test inputs-1.1 {missing file} -body {
    refusal [file join $drawn no_such_layout.gds]
} -result [list 2 "layout_rules: FAIL, cannot check: no layout at [file join $drawn no_such_layout.gds]"]

test inputs-1.2 {garbled stream} -body {
    lassign [refusal [file join $drawn garbled.gds]] status line
    list $status [string match "layout_rules: FAIL, cannot check: cannot read *" $line]
} -result {2 1}

test inputs-1.3 {stream without a cell} -body {
    lindex [refusal [file join $drawn no_cell.gds]] 0
} -result 2

test inputs-1.4 {empty top cell} -body {
    lindex [refusal [file join $drawn empty_cell.gds]] 0
} -result 2

test inputs-1.5 {no Activ} -body {
    refusal [file join $drawn no_activ.gds]
} -result {2 {layout_rules: FAIL, cannot check: cell top has no shapes on Activ (1/0)}}

test inputs-1.6 {named top cell that is not there} -body {
    lindex [refusal [file join $drawn lu_axis_19p9.gds] nokit_core] 0
} -result 2

test inputs-1.7 {two top cells and none named} -body {
    lindex [refusal [file join $drawn two_tops.gds]] 0
} -result 2

test inputs-1.8 {two top cells, one named} -body {
    refusal [file join $drawn two_tops.gds] top
} -result {0 {layout_rules: PASS}}

test inputs-1.9 {no kit to take the layers from} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    refusal [file join $drawn lu_axis_19p9.gds]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {2 {layout_rules: FAIL, cannot check: PDK_ROOT is not set}}

cleanupTests
