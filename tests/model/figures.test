# The model bench's own measurement code on signals with known answers
source [file join [file dirname [file normalize [info script]]] common.tcl]

# sample files

test figures-read "a sample file gives its three columns" -setup {
    set dir [scratchDir read]
    set path [file join $dir samples.txt]
    set channel [open $path w]
    puts $channel "0.0 1.0 2.0\n2.5e-11 -1.5e-3 4.0e-2"
    close $channel
} -body {
    modelbench::read_samples $path
} -cleanup {
    file delete -force $dir
} -result {{0.0 2.5e-11} {1.0 -1.5e-3} {2.0 4.0e-2}}

test figures-read-missing "a missing sample file fails" -body {
    modelbench::read_samples [file join $cases no_such_samples.txt]
} -returnCodes error -match glob -result "*no file*"

test figures-read-nan "a sample that is not a number fails" -body {
    modelbench::read_samples [file join $cases garbled_value.txt]
} -returnCodes error -match glob -result "*line 2*not a finite number*"

test figures-read-short "a line with two fields fails" -body {
    modelbench::read_samples [file join $cases short_line.txt]
} -returnCodes error -match glob -result "*line 2 *2 fields*"

# largest difference

test figures-largest "the largest difference is found in either order and either sign" -body {
    list [modelbench::largest_difference {{1.0 1.1} {2.0 2.5}}] \
        [modelbench::largest_difference {{2.0 2.5} {1.0 1.1}}] \
        [modelbench::largest_difference {{3.0 2.5} {1.0 1.1}}] \
        [modelbench::largest_difference {{1.0 1.1} {3.0 2.5}}]
} -result {0.5 0.5 0.5 0.5}

test figures-largest-empty "no pairs fail" -body {
    modelbench::largest_difference {}
} -returnCodes error -match glob -result "*no pairs*"

# noise figure

# Alternating samples of +-s have a variance of s^2 N/(N-1). With s^2 set to
# the source's kT0 Z0/(2 ts), the noise factor is 1 + N/(N-1).
proc alternating {count amplitude ts} {
    set times {}
    set outputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * $ts}]
        lappend outputs [expr {$k % 2 ? -$amplitude : $amplitude}]
    }
    return [list $times $outputs]
}

set sourceNoise [expr {1.380649e-23 * 290.0 * 50.0 / (2.0 * 25e-12)}]
set twoDb [expr {10.0 * log10(1.0 + 10000.0 / 9999.0)}]

test figures-nf "noise of the source's own power in the band gives 3 dB" -body {
    lassign [alternating 10000 [expr {sqrt($sourceNoise)}] 25e-12] times outputs
    within [modelbench::noise_figure $times $outputs 0.0 25e-12 0.0] $twoDb 1e-9
} -result ok

test figures-nf-gain "the same noise behind 20 dB of gain gives 3 dB" -body {
    lassign [alternating 10000 [expr {10.0 * sqrt($sourceNoise)}] 25e-12] times outputs
    within [modelbench::noise_figure $times $outputs 20.0 25e-12 0.0] $twoDb 1e-9
} -result ok

test figures-nf-period "the same samples at twice the period hold twice the added noise" -body {
    lassign [alternating 10000 [expr {sqrt($sourceNoise)}] 50e-12] times outputs
    within [modelbench::noise_figure $times $outputs 0.0 50e-12 0.0] [expr {10.0 * log10(1.0 + 2.0 * 10000.0 / 9999.0)}] 1e-9
} -result ok

test figures-nf-start "samples before the start are left out" -body {
    lassign [alternating 10000 [expr {sqrt($sourceNoise)}] 25e-12] times outputs
    set outputs [lreplace $outputs 0 99 {*}[lrepeat 100 1.0]]
    within [modelbench::noise_figure $times $outputs 0.0 25e-12 [expr {100 * 25e-12}]] \
        [expr {10.0 * log10(1.0 + 9900.0 / 9899.0)}] 1e-9
} -result ok

test figures-nf-short "too few samples after the start fail" -body {
    lassign [alternating 500 1e-3 25e-12] times outputs
    modelbench::noise_figure $times $outputs 0.0 25e-12 0.0
} -returnCodes error -match glob -result "*too few*"

# mode-edge timing

# A 2.44 GHz tone at 5 ps steps whose amplitude leaves before at edge + delay
# and approaches after with the time constant tau.
proc steppedTone {before after delay tau} {
    set edge 60e-9
    set times {}
    set values {}
    for {set k 2000} {$k <= 20000} {incr k} {
        set t [expr {$k * 5e-12}]
        set amplitude $before
        if {$t > $edge + $delay} {
            set amplitude [expr {$after + ($before - $after) * exp(-($t - $edge - $delay) / $tau)}]
        }
        lappend times $t
        lappend values [expr {$amplitude * sin(2.0 * 3.141592653589793 * 2.44e9 * $t)}]
    }
    return [list $times $values]
}

test figures-edge-fall "a falling amplitude gives back its delay within 40 ps and tau within 3%" -body {
    lassign [steppedTone 1.0 0.25 2.0e-9 1.0e-9] times values
    lassign [modelbench::edge_timing $times $values 2.44e9 60e-9 100e-9] delay tau
    list [within $delay 2.0e-9 40e-12] [within $tau 1.0e-9 0.03e-9]
} -result {ok ok}

test figures-edge-rise "a rising amplitude gives back its delay within 40 ps and tau within 6%" -body {
    lassign [steppedTone 0.25 1.0 0.5e-9 0.5e-9] times values
    lassign [modelbench::edge_timing $times $values 2.44e9 60e-9 100e-9] delay tau
    list [within $delay 0.5e-9 40e-12] [within $tau 0.5e-9 0.03e-9]
} -result {ok ok}

test figures-edge-step "a change faster than the period reads as a step near its own time" -body {
    lassign [steppedTone 0.25 1.0 1.0e-9 0.02e-9] times values
    lassign [modelbench::edge_timing $times $values 2.44e9 60e-9 100e-9] delay tau
    list [within $delay 1.0e-9 80e-12] [expr {$tau < 0.1e-9}]
} -result {ok 1}

test figures-edge-flat "a tone that moves less than 1 dB fails" -body {
    lassign [steppedTone 1.0 0.95 2.0e-9 1.0e-9] times values
    modelbench::edge_timing $times $values 2.44e9 60e-9 100e-9
} -returnCodes error -match glob -result "*less than 1 dB*"

cleanupTests
