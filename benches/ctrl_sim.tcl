# Controller bench: lna_ctrl around the model in Icarus, failures and unknown outputs

proc fail {message} {
    puts stderr "ctrl_sim: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $::env(SIGNOFF_DIR)
file mkdir $work

# The model's packages come before the model, and its reading's IIP3 and
# compression before the corner package that names them.
set sources {
    model/params/lna_model_iip3_bare.sv
    model/lna_model_sat_bare.sv
    model/params/lna_model_params_tt_bare.sv
    model/lna_model_bb.sv
    rtl/lna_ctrl.sv
    benches/ctrl_tb.sv
}
foreach source $sources {
    if {![file readable $source]} {
        fail "$source is missing"
    }
}

# compile
set image [file join $work ctrl_tb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -s ctrl_tb -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
if {![file exists $image]} {
    fail "iverilog wrote no image"
}

# run
set log [file join $work ctrl_tb.log]
set status [catch {exec vvp -n $image > $log 2>@1} output]
set channel [open $log]
set lines [split [read $channel] \n]
close $channel
if {$status} {
    fail "vvp failed ($output):\n[join [lrange $lines end-10 end] \n]"
}

# Both summary lines must appear exactly once, in this exact form.
foreach name {failures unknowns} {
    set found {}
    foreach line $lines {
        if {[regexp "^$name\\y" $line]} {
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
                fail "cannot read \"$line\" in $log"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] lines of $name in $log, expected one"
    }
    set figure($name) [lindex $found 0]
}

# Notes and failed checks go to stderr, where no figure is read.
set printed 0
foreach line $lines {
    if {[string match "FAIL *" $line]} {
        incr printed
    }
    if {[string match "FAIL *" $line] || [string match "ctrl_tb: *" $line]} {
        puts stderr $line
    }
}
if {$printed > $figure(failures)} {
    fail "$printed failed checks printed, but failures = $figure(failures)"
}
puts "failures = $figure(failures)"
puts "unknowns = $figure(unknowns)"
