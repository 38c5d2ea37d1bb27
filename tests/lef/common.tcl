# Shared setup for the LEF pin access tests

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root layout lef_pins.py]
set cases [file join $root tests cases lef]
set drawn [file join $root build lef cases]

# Cases that still fail after an honest attempt carry this constraint.
testConstraint knownMiss 0

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    puts "lef: PYTHON_EXE is not set, so no GDS can be read"
    exit 1
}

# every case's GDS once per run, into a fresh folder
if {![info exists ::casesDrawn]} {
    file delete -force $drawn
    exec $::env(PYTHON_EXE) [file join $cases draw.py] [file join $cases cases.txt] $drawn 2>@1
    set ::casesDrawn 1
}

# Exit status and output of the check on one LEF and GDS
proc runPins {lef gds} {
    set status [catch {exec $::env(PYTHON_EXE) $::script $lef $gds 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "pin check did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# "ok", or what differs: the exit status, and a line that starts with the
# given text
proc verdict {case status {start ""}} {
    lassign [runPins [file join $::cases $case.lef] [file join $::drawn $case.gds]] got output
    set problems {}
    if {$got != $status} {
        lappend problems "exit $got, expected $status"
    }
    if {$start ne "" && ![llength [lmap line [split $output \n] {expr {[string first $start $line] == 0 ? 1 : [continue]}}]]} {
        lappend problems "no line starting with '$start'"
    }
    if {[llength $problems]} {
        return "[join $problems {; }]\n$output"
    }
    return ok
}
