# Shared setup for the meas tests

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require meas

set cases [file join $root tests cases meas]

# Cases that still fail after an honest attempt carry this constraint.
testConstraint knownMiss 0

source [file join [file dirname [file dirname [file normalize [info script]]]] scratch.tcl]

# Run a deck from tests/cases/meas with ngspice in batch mode inside dir,
# and check that it wrote every raw file we expect.
proc runDeck {deck dir args} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file join $::cases $deck] 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $output"
    }
    foreach raw $args {
        if {![file isfile [file join $dir $raw]]} {
            error "ngspice did not write $raw for $deck: $output"
        }
    }
    return $output
}

# "ok", or a line saying how far off the value is.
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}
