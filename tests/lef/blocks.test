# Pin access of the drawn blocks' LEF abstracts (make layout)

source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach cell {lna_core lna_bias} {
    test blocks-$cell "every pin of $cell reaches its outline unobstructed, size equal to the outline" -body {
        set stem [file join $::root build layout $cell]
        lassign [runPins $stem.lef $stem.gds] status output
        if {$status != 0} {
            return $output
        }
        return ok
    } -result ok
}

cleanupTests
