# Envelope, settling of the RF amplitude and of the supply current

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi 3.141592653589793

# A 1 GHz sine whose amplitude is held for each 2 ns window in turn, on an
# uneven grid. Window k ends at 2(k+1) ns, and the amplitude changes at
# zero crossings, so each window holds a clean tone.
proc steppedSine {amplitudes} {
    set stop [expr {2e-9 * [llength $amplitudes]}]
    set t {}
    set v {}
    set time 0.0
    set k 0
    while {$time < $stop} {
        lappend t $time
        set window [expr {min(int($time / 2e-9), [llength $amplitudes] - 1)}]
        lappend v [expr {[lindex $amplitudes $window] * sin(2 * $::pi * 1e9 * $time)}]
        set time [expr {$time + 20e-12 * (0.5 + 0.5 * sin(0.7 * $k) ** 2)}]
        incr k
    }
    lappend t $stop
    lappend v 0.0
    return [list $t $v]
}

set rising {1.0 1.0 1.0 1.0 1.6 2.3 2.1 2.004 1.998 2.0 2.0 2.0}
set falling {2.0 2.0 2.0 2.0 1.4 0.8 0.93 1.003 1.0 1.0 1.0 1.0}

# envelope

test settle-1.1 {envelope windows and amplitudes} -body {
    lassign [steppedSine $rising] t v
    set result {}
    foreach window [meas::envelope $t $v 1e9 0 24e-9 2e-9] expected $rising {
        lassign $window time amplitude
        lappend result [format %.3g $time] [within $amplitude $expected 2e-3]
    }
    set result
} -result {2e-09 ok 4e-09 ok 6e-09 ok 8e-09 ok 1e-08 ok 1.2e-08 ok 1.4e-08 ok 1.6e-08 ok 1.8e-08 ok 2e-08 ok 2.2e-08 ok 2.4e-08 ok}

test settle-1.2 {envelope needs at least one window} -body {
    lassign [steppedSine $rising] t v
    meas::envelope $t $v 1e9 0 1e-9 2e-9
} -returnCodes error -match glob -result {*no window*}

test settle-1.3 {envelope step that is not a whole number of periods} -body {
    lassign [steppedSine $rising] t v
    meas::envelope $t $v 1e9 0 24e-9 2.5e-9
} -returnCodes error -match glob -result {*not a whole number*}

# settling of the amplitude

test settle-2.1 {rising edge settles in 6 ns} -body {
    lassign [steppedSine $rising] t v
    within [meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 8e-9 0.1] 6e-9 1e-15
} -result ok

test settle-2.2 {falling edge settles in 6 ns} -body {
    lassign [steppedSine $falling] t v
    within [meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 8e-9 0.1] 6e-9 1e-15
} -result ok

test settle-2.3 {edge in the middle of a window} -body {
    lassign [steppedSine $rising] t v
    within [meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 9e-9 0.1] 5e-9 1e-15
} -result ok

test settle-2.4 {already settled after the edge} -body {
    lassign [steppedSine $falling] t v
    meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 14e-9 0.1
} -result 0.0

test settle-2.5 {a wider band settles sooner} -body {
    lassign [steppedSine $rising] t v
    # 2.1 is 0.42 dB above 2.0 and 2.3 is 1.21 dB above it
    within [meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 8e-9 0.5] 4e-9 1e-15
} -result ok

test settle-2.6 {no window ends after the edge} -body {
    lassign [steppedSine $rising] t v
    meas::settle [meas::envelope $t $v 1e9 0 24e-9 2e-9] 24e-9 0.1
} -returnCodes error -match glob -result {*no window ends after the edge*}

test settle-2.7 {hand-made envelope with large swings before the edge} -body {
    set envelope {{1e-9 5.0} {2e-9 0.1} {3e-9 1.5} {4e-9 1.01} {5e-9 1.0}}
    within [meas::settle $envelope 2e-9 0.2] 1e-9 1e-18
} -result ok

test settle-2.8 {a window of zero amplitude after the edge is outside} -body {
    within [meas::settle {{1e-9 1.0} {2e-9 0.0} {3e-9 1.0} {4e-9 1.0}} 1e-9 0.1] 1e-9 1e-18
} -result ok

test settle-2.9 {zero final amplitude} -body {
    meas::settle {{1e-9 1.0} {2e-9 0.0}} 0 0.1
} -returnCodes error -match glob -result {*final amplitude is zero*}

test settle-2.10 {a NaN amplitude} -body {
    meas::settle {{1e-9 1.0} {2e-9 NaN} {3e-9 1.0}} 0 0.1
} -returnCodes error -match glob -result {*not a finite number*}

# settling of the supply current

# The supply current as ngspice reports it (negative into the rail): 1 mA
# before a step at 2 ns, then 5 mA plus 1 mA decaying with a 1 ns time
# constant, on a 0.1 ns grid up to 10 ns.
proc supplyStep {} {
    set t {}
    set i {}
    for {set k 0} {$k <= 100} {incr k} {
        set time [expr {$k * 1e-10}]
        lappend t $time
        if {$time < 2e-9} {
            lappend i -1e-3
        } else {
            lappend i [expr {-5e-3 - 1e-3 * exp(-($time - 2e-9) / 1e-9)}]
        }
    }
    return [list $t $i]
}

test settle-3.1 {known settling time of the current} -body {
    lassign [supplyStep] t i
    # outside 1.5 % up to 2.5 ns after the step, inside from 2.6 ns
    within [meas::settle_current $t $i 2e-9 0.015] 2.6e-9 1e-15
} -result ok

test settle-3.2 {a looser tolerance settles sooner} -body {
    lassign [supplyStep] t i
    # 4 % of 5 mA is first met at 1.7 ns, where exp(-1.7) = 0.183
    within [meas::settle_current $t $i 2e-9 0.04] 1.7e-9 1e-15
} -result ok

test settle-3.3 {a current that never settles reads the run after the edge} -body {
    set t {}
    set i {}
    for {set k 0} {$k <= 100} {incr k} {
        set time [expr {$k * 1e-10}]
        lappend t $time
        lappend i [expr {-5e-3 + 1e-3 * sin(2 * $::pi * $time / 0.7e-9)}]
    }
    within [meas::settle_current $t $i 2e-9 0.01] 8e-9 1e-15
} -result ok

test settle-3.4 {edge long after the current has settled} -body {
    lassign [supplyStep] t i
    meas::settle_current $t $i 9e-9 0.015
} -result 0.0

test settle-3.5 {edge after the end of the run} -body {
    lassign [supplyStep] t i
    meas::settle_current $t $i 11e-9 0.015
} -returnCodes error -match glob -result {*outside the run*}

test settle-3.6 {edge before the start of the run} -body {
    lassign [supplyStep] t i
    meas::settle_current $t $i -1e-9 0.015
} -returnCodes error -match glob -result {*outside the run*}

test settle-3.7 {an infinite current sample} -body {
    lassign [supplyStep] t i
    meas::settle_current $t [lreplace $i 50 50 -Inf] 2e-9 0.015
} -returnCodes error -match glob -result {*not a finite number*}

test settle-3.8 {a given final value and stop time bound the search} -body {
    lassign [supplyStep] t i
    # The step settles toward -5 mA; against a final of -6 mA the current is
    # inside 1.5 % only before 2.1 ns, so it reads up to the stop at 5 ns.
    within [meas::settle_current $t $i 2e-9 0.015 -6e-3 5e-9] 3e-9 1e-15
} -result ok

test settle-3.9 {a given stop ignores what comes after it} -body {
    lassign [supplyStep] t i
    # a later excursion past the stop must not count
    set i [lreplace $i 90 90 -9e-3]
    within [meas::settle_current $t $i 2e-9 0.015 -5e-3 8e-9] 2.6e-9 1e-15
} -result ok

test settle-3.10 {a stop before the edge} -body {
    lassign [supplyStep] t i
    meas::settle_current $t $i 5e-9 0.015 -5e-3 4e-9
} -returnCodes error -match glob -result {*outside the run*}

# window mean

test settle-4.1 {mean of a ramp is its value at the window centre} -body {
    within [meas::mean {0 1e-9 3e-9 4e-9} {0 1 3 4} 0.5e-9 3.5e-9] 2.0 1e-12
} -result ok

test settle-4.2 {mean of a sine over whole periods is its offset} -body {
    lassign [steppedSine {1 1 1 1}] t v
    set shifted {}
    foreach value $v {
        lappend shifted [expr {$value + 0.25}]
    }
    within [meas::mean $t $shifted 1e-9 7e-9] 0.25 1e-4
} -result ok

test settle-4.3 {mean over a window outside the run} -body {
    meas::mean {0 1 2} {5 5 5} 1 3
} -returnCodes error -match glob -result {*outside the run*}

test settle-4.4 {mean over an empty window} -body {
    meas::mean {0 1 2} {5 5 5} 1 1
} -returnCodes error -match glob -result {*is empty*}

test settle-4.5 {mean over a window holding a NaN} -body {
    meas::mean {0 1 2 3} {5 NaN 5 5} 0.5 2.5
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
