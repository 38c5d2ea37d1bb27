# Shared setup for the layout rule tests

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root layout layout_rules.py]
set drawn [file join $root build rules cases]

# Cases that still fail after an honest attempt carry this constraint.
testConstraint knownMiss 0

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    puts "rules: PYTHON_EXE is not set, so no layout can be drawn or checked"
    exit 1
}

# every case once per run, into a fresh folder
if {![info exists ::casesDrawn]} {
    file delete -force $drawn
    exec $::env(PYTHON_EXE) [file join $root tests cases rules draw.py] \
        [file join $root tests cases rules cases.txt] $drawn 2>@1
    set ::casesDrawn 1
}

# Exit status and output of the rule script on one file.
proc runRules {path args} {
    set status [catch {exec $::env(PYTHON_EXE) $::script $path {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "rule script did not run: $output"
        }
        # exec appends this line to the output of a failed command
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc worstOf {output rule} {
    foreach line [split $output \n] {
        if {[regexp {^worst (\S+) (\S+)} $line -> name value] && $name eq $rule} {
            return [string trimright $value ,]
        }
    }
    error "no worst line for $rule in:\n$output"
}

proc violationCount {output rule} {
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^violation (\S+) } $line -> name] && $name eq $rule} {
            incr count
        }
    }
    return $count
}

# "ok", or what differs. A worst of "none" means no wide line held to the
# rule. Figures are printed to 1 nm, and the LU.b bisection adds up to 3 nm.
proc verdict {case status rule worst {violations {}}} {
    lassign [runRules [file join $::drawn $case.gds]] gotStatus output
    set got [worstOf $output $rule]
    set problems {}
    if {$gotStatus != $status} {
        lappend problems "exit $gotStatus, expected $status"
    }
    if {$worst eq "none" || ![string is double -strict $got]} {
        if {$got ne $worst} {
            lappend problems "worst $rule $got, expected $worst"
        }
    } elseif {abs($got - $worst) > 0.003} {
        lappend problems "worst $rule $got, expected $worst"
    }
    if {$violations ne "" && [violationCount $output $rule] != $violations} {
        lappend problems "[violationCount $output $rule] $rule violations, expected $violations"
    }
    if {[llength $problems]} {
        return "[join $problems {; }]\n$output"
    }
    return ok
}

# exit status and the script's last line
proc refusal {path args} {
    lassign [runRules $path {*}$args] status output
    return [list $status [lindex [split [string trim $output] \n] end]]
}
