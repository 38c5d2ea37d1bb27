# The tests and signoff runs of make check, side by side on the machine's cores
# usage: tclsh flow/check.tcl [test] [signoff] CONFIG ...
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow simjobs.tcl]

set parts {}
set configs {}
foreach word $argv {
    if {$word in {test signoff}} {
        lappend parts $word
    } else {
        lappend configs $word
    }
}
if {$parts eq {} || ("signoff" in $parts && $configs eq {})} {
    puts stderr "usage: tclsh flow/check.tcl \[test\] \[signoff\] CONFIG ..."
    exit 2
}
set readings {bare estimate}
set out build/check

set jobs {}
if {"test" in $parts} {
    # The model suite takes 15 minutes on one core, so each of its files is
    # a job of its own.
    foreach path [lsort -decreasing [glob tests/model/*.test]] {
        set file [file tail $path]
        lappend jobs [list 1 test.model.[file rootname $file] [list tclsh tests/all.tcl model -file $file]]
    }
    foreach suite {meas rules lef} {
        lappend jobs [list 1 test.$suite [list tclsh tests/all.tcl $suite]]
    }
}
if {"signoff" in $parts} {
    foreach config $configs {
        set name [file rootname [file tail $config]]
        set cores [expr {$name eq "lna" ? 4 : 1}]
        foreach reading $readings {
            lappend jobs [list $cores signoff.$name-$reading [list signoff run $config -j $cores -D reading=$reading]]
        }
    }
}
# The two readings of the IP's configuration are the long runs, so they start
# first with four cores each. The tests and the short runs take one core each
# beside them, four at a time.
set jobs [lsort -integer -decreasing -index 0 $jobs]
set started [clock seconds]
set results [simjobs::run [lmap job $jobs {lrange $job 1 2}] 6 $out]

# every log in full, then one line a job
set status 0
foreach job $jobs {
    lassign $job cores key
    lassign [dict get $results $key] code output
    puts "==== $key"
    puts [string trimright $output]
    if {$code != 0} {
        set status 1
    }
}
puts "==== summary, [format %.1f [expr {([clock seconds] - $started) / 60.0}]] minutes"
foreach job $jobs {
    lassign $job cores key
    lassign [dict get $results $key] code output
    set last [lindex [split [string trim $output] \n] end]
    puts [format "%-28s %-6s %s" $key [expr {$code == 0 ? "ok" : "FAILED"}] $last]
}
if {"signoff" in $parts} {
    puts "Open items (signoff/pending):"
    set channel [open signoff/pending]
    puts -nonewline [read $channel]
    close $channel
}
exit $status
