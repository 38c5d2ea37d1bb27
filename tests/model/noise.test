# Gain and noise figure back from the model's output at two sample periods
source [file join [file dirname [file normalize [info script]]] common.tcl]

set dir [scratchDir noise]

# 120 ns of a -40 dBm tone for the gain, then 200000 samples of the model's own noise
foreach ts {25e-12 50e-12} {
    set label [format %.0fps [expr {$ts * 1e12}]]
    set image [compile $dir drive_$label model_drive [list $known $model $drive] -Pmodel_drive.TS=$ts]
    foreach range {high low} {
        lassign [run $image [file join $dir drive_${label}_$range.txt] +mode=[expr {$range eq "low"}] \
            +amplitude1=3.16228e-3 +frequency1=2.44e9 +amplitude2=0 +frequency2=2.44e9 \
            +tone_stop=120e-9 +stop=[expr {200000 * $ts}]] times inputs outputs
        set in [meas::tone $times $inputs 2.44e9 10e-9 110e-9]
        set out [meas::tone $times $outputs 2.44e9 10e-9 110e-9]
        set noiseGain($label,$range) [expr {20.0 * log10($out / $in)}]
        set noiseFigure($label,$range) [modelbench::noise_figure $times $outputs $noiseGain($label,$range) $ts 130e-9]
        file delete [file join $dir drive_${label}_$range.txt]

        test noise-gain-$range-$label "the $range range's gain at TS $label is the set one within 0.01 dB" -body {
            within $noiseGain($label,$range) $knownParam(gain_$range) 0.01
        } -result ok

        test noise-nf-$range-$label "the $range range's NF comes back at TS $label within 0.03 dB" -body {
            within $noiseFigure($label,$range) $knownParam(nf_$range) 0.03
        } -result ok
    }
}

file delete -force $dir
cleanupTests
