# Post of the start bench: start-up after the supply ramp and after power-down
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set plot [meas::plot [meas::readraw [file join $::env(SIGNOFF_DIR) start.raw]] "Transient*"]
set time [meas::vec $plot time]
set vdd $::env(SIGNOFF_VDD)

# The source's current flows out of its positive node, so the supply current is its negative.
proc supply_current {plot} {
    set current {}
    foreach value [meas::vec $plot i(vsupply)] {
        lappend current [expr {-$value}]
    }
    return $current
}

# largest current before stop
proc peak {time current stop} {
    set peak 0.0
    foreach t $time i $current {
        if {$t < $stop && $i > $peak} {
            set peak $i
        }
    }
    return $peak
}

set current [supply_current $plot]

set rampEnd 10e-6
set pdRise 30e-6
set pdFall 40e-6
set runEnd [lindex $time end]
set design 8.0e-3

set final [lindex $current end]
set first [meas::at $time $current [expr {$pdRise - 0.1e-6}]]
set off [meas::at $time $current [expr {$pdFall - 0.1e-6}]]
set offMode [meas::at $time $current [expr {$pdFall - 2e-6}]]
set nbias [meas::at $time [meas::vec $plot v(xdut.xbias.nbias)] [expr {$pdFall - 0.1e-6}]]
set pbias [meas::at $time [meas::vec $plot v(xdut.xbias.pbias)] [expr {$pdFall - 0.1e-6}]]
set gate [meas::at $time [meas::vec $plot v(xdut.g)] [expr {$pdFall - 0.1e-6}]]

# first start, judged up to the pd edge against the current at the end of the run
set peak [peak $time $current $pdRise]
# A dead start or a failed restart prints the run's length, so its row fails.
if {$peak < 0.5 * $design} {
    set ramp $runEnd
} else {
    set ramp [meas::settle_current $time $current $rampEnd 0.02 $final $pdRise]
}

# A restart counts only from a true power-down and to the same current as the first start.
set dead [expr {$off > 0.01 * $design || $nbias > 0.1 || $pbias < $vdd - 0.1 || $gate > 0.1}]
set differs [expr {abs($final - $first) > 0.02 * abs($first)}]
if {$dead || $differs || $peak < 0.5 * $design} {
    set restart $runEnd
} else {
    set restart [meas::settle_current $time $current $pdFall 0.02]
}

# start from a 100 ns supply step, run to 20 us, judged like the first start
set stepPlot [meas::plot [meas::readraw [file join $::env(SIGNOFF_DIR) start_step.raw]] "Transient*"]
set stepTime [meas::vec $stepPlot time]
set stepCurrent [supply_current $stepPlot]
if {[peak $stepTime $stepCurrent inf] < 0.5 * $design} {
    set stepStart [lindex $stepTime end]
} else {
    set stepStart [meas::settle_current $stepTime $stepCurrent 100e-9 0.02]
}

puts [format "ramp_us = %.4f" [expr {$ramp * 1e6}]]
puts [format "step_start_us = %.4f" [expr {$stepStart * 1e6}]]
puts [format "pd_us = %.4f" [expr {$restart * 1e6}]]
puts [format "power_mw = %.4f" [expr {$vdd * $first * 1e3}]]
puts [format "current_ma = %.4f" [expr {$first * 1e3}]]
puts [format "pd_current_ua = %.4f" [expr {$off * 1e6}]]
puts [format "pd_mode_current_ua = %.4f" [expr {$offMode * 1e6}]]
puts [format "pd_nbias_v = %.4f" $nbias]
puts [format "pd_pbias_v = %.4f" $pbias]
