# Runs signoff sim jobs a few at a time and reads their figures
namespace eval simjobs {}

# jobs: a list of {key command}, each command a list of words. Returns a dict
# key -> {status output}, and leaves each output in LOGDIR/KEY.log.
proc simjobs::run {jobs parallel logdir} {
    variable results {}
    variable running 0
    file mkdir $logdir
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $parallel} {
            lassign [lindex $queue 0] key command
            set queue [lrange $queue 1 end]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            dict set results $key [list 0 ""]
            fileevent $channel readable [list simjobs::Collect $channel $key $logdir]
            incr running
        }
        vwait simjobs::finished
        puts stderr "$simjobs::finished done"
    }
    return $results
}

proc simjobs::Collect {channel key logdir} {
    variable results
    variable running
    lassign [dict get $results $key] status output
    append output [read $channel]
    if {![eof $channel]} {
        dict set results $key [list $status $output]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        append output "\nexit status $status: $message\n"
    }
    dict set results $key [list $status $output]
    set log [open [file join $logdir $key.log] w]
    puts -nonewline $log $output
    close $log
    incr running -1
    set simjobs::finished $key
}

# Figures of a post.log ("name = number" lines) as a dict; an unparsed line is an error.
proc simjobs::post_figures {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set figures {}
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "simjobs::post_figures: unparsed line in $path: \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}
