# Mode edges, power-down and restart, and S11, sample by sample under a constant input
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratchDir steps]

# edges of steps_tb, and its 1 mV input
set toLow 20.0101e-9
set toHigh 60.0101e-9
set pdRise 100.0101e-9
set pdFall 150.0101e-9
set x 1.0e-3

# The low range's share of the gain: first order after each edge's delay.
proc share {t} {
    global knownParam toLow toHigh
    set lowStart [expr {$toLow + $knownParam(to_low_delay)}]
    set highStart [expr {$toHigh + $knownParam(to_high_delay)}]
    if {$t < $lowStart} {
        return 0.0
    }
    if {$t < $highStart} {
        return [expr {1.0 - exp(-($t - $lowStart) / $knownParam(to_low_tau))}]
    }
    set reached [expr {1.0 - exp(-($highStart - $lowStart) / $knownParam(to_low_tau))}]
    return [expr {$reached * exp(-($t - $highStart) / $knownParam(to_high_tau))}]
}

proc expectedOut {t} {
    global knownParam x pdRise pdFall
    if {$t > $pdRise && $t < $pdFall + $knownParam(restart)} {
        return 0.0
    }
    # A constant input has no envelope, so each range gives its small-signal gain.
    set s [share $t]
    set high [expr {pow(10.0, $knownParam(gain_high) / 20.0) * $x}]
    set low [expr {pow(10.0, $knownParam(gain_low) / 20.0) * $x}]
    return [expr {(1.0 - $s) * $high + $s * $low}]
}

# largest difference from the expected output over [t0, t1), and the samples in it
proc worstOut {t0 t1} {
    set worst 0.0
    set count 0
    foreach t $::times y $::outputs {
        if {$t >= $t0 && $t < $t1} {
            set worst [expr {max($worst, abs($y - [expectedOut $t]))}]
            incr count
        }
    }
    return [list [expr {$worst < 1e-9}] [expr {$count > 1000}]]
}

# The first nanosecond fills the model's input history, so the checks start after it.
foreach simulator $simulators {
    set image [compile $simulator $dir steps_$simulator steps_tb [list $known $model [file join $cases steps_tb.sv]] {} $knownDefines]
    lassign [run $simulator $image [file join $dir steps.txt]] times outputs reflected

    test steps-to-low-$simulator "a rising mode edge moves to the low range after TO_LOW_DELAY with TO_LOW_TAU" -body {
        worstOut 1e-9 $toHigh
    } -result {1 1}

    test steps-to-high-$simulator "a falling mode edge moves back after TO_HIGH_DELAY with TO_HIGH_TAU" -body {
        worstOut $toHigh $pdRise
    } -result {1 1}

    test steps-pd-$simulator "pd gives zero output from the first sample after it rises" -body {
        set before [expectedOut [expr {$pdRise - 1e-9}]]
        list [expr {$before > 5e-3}] {*}[worstOut [expr {$pdRise - 5e-9}] $pdFall]
    } -result {1 1 1}

    test steps-restart-$simulator "the gain returns RESTART after pd falls, not before" -body {
        set first {}
        foreach t $times y $outputs {
            if {$t > $pdFall && $y != 0.0} {
                set first $t
                break
            }
        }
        set back [expr {$pdFall + $knownParam(restart)}]
        list [expr {$first >= $back && $first < $back + 25e-12}] {*}[worstOut $pdFall 400e-9]
    } -result {1 1 1}

    test steps-s11-$simulator "the reflected wave follows each range's S11 through the edges and power-down" -body {
        set worst 0.0
        foreach t $times r $reflected {
            if {$t < 1e-9} {
                continue
            }
            set s [share $t]
            set expected [expr {((1.0 - $s) * pow(10.0, $knownParam(s11_high) / 20.0) + $s * pow(10.0, $knownParam(s11_low) / 20.0)) * $x}]
            set worst [expr {max($worst, abs($r - $expected))}]
        }
        expr {$worst < 1e-10}
    } -result 1
}

# Icarus is four-state, so it alone is given an X on pd.
test steps-unknown-pd "pd from X to 0 starts a restart as from 1 (icarus)" -body {
    set image [compile icarus $dir unknown steps_tb [list $known $model [file join $cases steps_tb.sv]] {} $knownDefines]
    lassign [run icarus $image [file join $dir unknown.txt] +unknown] times outputs reflected
    set fall 450.0101e-9
    set back [expr {$fall + $knownParam(restart)}]
    set first {}
    set held 1
    foreach t $times y $outputs {
        if {$t > 400.0101e-9 && $t < $back && $y != 0.0} {
            set held 0
        }
        if {$t >= $back && $y != 0.0 && $first eq ""} {
            set first $t
        }
    }
    list $held [expr {$first ne "" && $first < $back + 25e-12}]
} -result {1 1}

file delete -force $dir
cleanupTests
