# NaN, infinite and huge samples at the input of both views
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratchDir bad_input]

proc finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) <= 1.7976931348623157e308}} ok] && $ok}]
}

# saturated peaks of the known corner, where the high range's sweep had 0.5 dB less gain
set levelHigh [peakWave [expr {$knownParam(psat_high) + $knownParam(gain_high) - $knownParam(sweep_gain_high)}]]

foreach simulator $simulators {
    set image [compile $simulator $dir bad_$simulator bad_input_tb [list $known $model $envelope [file join $cases bad_input_tb.sv]] {} $knownDefines]
    set path [file join $dir bad_$simulator.txt]
    set printed [execute $simulator $image +out=$path]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set infinite 0
    set carrierTone 0.0
    set carrierStep 0.0
    set envelopeTop 0.0
    foreach line $lines {
        lassign $line view t a b
        if {![finite $a] || ![finite $b]} {
            incr infinite
            continue
        }
        if {$view eq "carrier" && $t >= 11e-9 && $t < 20e-9} {
            set carrierTone [expr {max($carrierTone, abs($a))}]
        } elseif {$view eq "carrier" && $t >= 20e-9} {
            set carrierStep [expr {max($carrierStep, abs($a))}]
        } elseif {$view eq "envelope" && $t >= 125e-9} {
            set envelopeTop [expr {max($envelopeTop, hypot($a, $b))}]
        }
    }

    test bad-input-warnings-$simulator "NaN and infinite samples give one warning from each view ($simulator)" -body {
        list [regexp -all {lna_model: rf_in is} $printed] [regexp -all {lna_model_bb: rf_in_[iq] is} $printed]
    } -result {1 1}

    test bad-input-finite-$simulator "every output of both views stays finite ($simulator)" -body {
        list [llength $lines] $infinite
    } -result [list [expr {1200 + 50}] 0]

    test bad-input-huge-tone-$simulator "a 1e30 V tone gives at most the saturated peak from the carrier view ($simulator)" -body {
        expr {$carrierTone > 0.5 * $levelHigh && $carrierTone <= 1.01 * $levelHigh}
    } -result 1

    test bad-input-huge-step-$simulator "a 1e30 V step gives at most 1.5 times the saturated peak from the carrier view ($simulator)" -body {
        expr {$carrierStep <= 1.5 * $levelHigh * (1.0 + 1e-12)}
    } -result 1

    test bad-input-huge-envelope-$simulator "1e30 V into the envelope view gives the saturated peak ($simulator)" -body {
        within $envelopeTop $levelHigh [expr {1e-9 * $levelHigh}]
    } -result ok
}

file delete -force $dir
cleanupTests
