# The cubic term: IIP3 back from two tones, and the clip at the cubic's peak
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratchDir cubic]
set twotone [compile $dir twotone model_drive [list $known $model $drive] -Pmodel_drive.NOISELESS=1]
set sweep [compile $dir sweep cubic_tb [list $known $model [file join $cases cubic_tb.sv]]]

# Two tones of -30 dBm available (10 mV incident), noise left out, IIP3 over
# 400 ns, a whole number of periods of every tone and product.
proc iip3Back {range} {
    set f1 2.440e9
    set f2 2.445e9
    lassign [run $::twotone [file join $::dir twotone_$range.txt] +mode=[expr {$range eq "low"}] \
        +amplitude1=10e-3 +frequency1=$f1 +amplitude2=10e-3 +frequency2=$f2 \
        +tone_stop=1 +stop=420e-9] times inputs outputs
    set pin [meas::dbm [meas::tone $times $inputs $f1 20e-9 420e-9] 50]
    set fund [meas::dbm [meas::tone $times $outputs $f1 20e-9 420e-9] 50]
    set im3 [meas::im3_dbm $times $outputs $f1 $f2 20e-9 420e-9 50]
    return [meas::iip3_dbm $pin $fund $im3]
}

foreach range {high low} {
    test cubic-iip3-$range "two tones give back the $range range's IIP3 within 0.1 dB" -body {
        within [iip3Back $range] $knownParam(iip3_$range) 0.1
    } -result ok
}

# A sweep from -1 V to 1 V follows a1 x - a3 x^3 inside the cubic's peak and
# holds a1 A/3 beyond it, where A is the incident-wave peak at IIP3.
foreach range {high low} {
    test cubic-clip-$range "the $range range follows the cubic and holds its peak, never folding back" -body {
        lassign [run $sweep [file join $dir sweep_$range.txt] +mode=[expr {$range eq "low"}]] times inputs outputs
        set a1 [expr {pow(10.0, $knownParam(gain_$range) / 20.0)}]
        set held [expr {$a1 * [peakWave $knownParam(iip3_$range)] / 3.0}]
        set worst 0.0
        set folds 0
        set previous -Inf
        set top -Inf
        set bottom Inf
        foreach x [lrange $inputs 1 end] y [lrange $outputs 1 end] {
            set worst [expr {max($worst, abs($y - [cubicOut $x $knownParam(gain_$range) $knownParam(iip3_$range)]))}]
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

file delete -force $dir
cleanupTests
