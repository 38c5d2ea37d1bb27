# The cubic term: IIP3 back from two tones, and the clip and hold beyond the cubic
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratchDir cubic]

# Two tones of -30 dBm available (10 mV incident), noise left out, IIP3 over
# 400 ns, a whole number of periods of every tone and product.
proc iip3Back {simulator image range} {
    set f1 2.440e9
    set f2 2.445e9
    lassign [run $simulator $image [file join $::dir twotone_$range.txt] +mode=[expr {$range eq "low"}] \
        +amplitude1=10e-3 +frequency1=$f1 +amplitude2=10e-3 +frequency2=$f2 \
        +tone_stop=1 +stop=420e-9] times inputs outputs
    set pin [meas::dbm [meas::tone $times $inputs $f1 20e-9 420e-9] 50]
    set fund [meas::dbm [meas::tone $times $outputs $f1 20e-9 420e-9] 50]
    set im3 [meas::im3_dbm $times $outputs $f1 $f2 20e-9 420e-9 50]
    return [meas::iip3_dbm $pin $fund $im3]
}

foreach simulator $simulators {
    set defines [list LNA_MODEL_CORNER $knownName LNA_MODEL_IIP3 lna_model_iip3_known]
    set twotone [compile $simulator $dir twotone_$simulator model_drive [list $known $model $drive] {NOISELESS 1} $defines]
    set sweep [compile $simulator $dir sweep_$simulator cubic_tb [list $known $model [file join $cases cubic_tb.sv]] {} $defines]

    foreach range {high low} {
        test cubic-iip3-$range-$simulator "two tones give back the $range range's IIP3 within 0.1 dB ($simulator)" -body {
            within [iip3Back $simulator $twotone $range] $knownParam(iip3_$range) 0.1
        } -result ok
    }

    # A sweep from -1 V to 1 V, delayed by exactly two samples, follows
    # a1 x - a3 x^3 inside the cubic's peak and holds beyond it either the
    # peak, a1 A/3 with A the incident-wave peak at IIP3, or the clip at
    # pi/4 of the saturated output, whichever is lower. The known high range
    # clips first, the low range holds at the peak first.
    foreach range {high low} {
        test cubic-clip-$range-$simulator "the $range range follows the cubic, holds its flat part and never folds back ($simulator)" -body {
            lassign [run $simulator $sweep [file join $dir sweep_$range.txt] +mode=[expr {$range eq "low"}]] times inputs outputs
            set a1 [expr {pow(10.0, $knownParam(gain_$range) / 20.0)}]
            set held [expr {min($a1 * [peakWave $knownParam(iip3_$range)] / 3.0, acos(-1.0) / 4.0 * [peakWave $knownParam(psat_$range)])}]
            set worst 0.0
            set folds 0
            set previous -Inf
            set top -Inf
            set bottom Inf
            foreach x [lrange $inputs 1 end-2] y [lrange $outputs 3 end] {
                set worst [expr {max($worst, abs($y - [cubicOut $x $knownParam(gain_$range) $knownParam(iip3_$range) $knownParam(psat_$range)]))}]
                if {$y < $previous - 1e-9} {
                    incr folds
                }
                set previous $y
                set top [expr {max($top, $y)}]
                set bottom [expr {min($bottom, $y)}]
            }
            list [expr {$worst < 1e-7}] $folds [within $top $held 1e-7] [within $bottom [expr {-$held}] 1e-7]
        } -result {1 0 ok ok}
    }
}

file delete -force $dir
cleanupTests
