# Post of the sp bench: transducer gain, gain step, band-worst S11, and S12 and S22 for the datasheet
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set dir $::env(SIGNOFF_DIR)
foreach range {high low} {
    set plot [meas::plot [meas::readraw [file join $dir sp_$range.raw]] "SP*"]
    set gain($range) [meas::sp_db $plot s_2_1 2.44e9]
    set s11($range) [meas::band_worst_db $plot s_1_1 2.40e9 2.48e9]
    set s22($range) [meas::band_worst_db $plot s_2_2 2.40e9 2.48e9]
    set s12($range) [meas::band_worst_db $plot s_1_2 2.40e9 2.48e9]
}

puts [format "gain_high_db = %.4f" $gain(high)]
puts [format "gain_low_db = %.4f" $gain(low)]
puts [format "step_db = %.4f" [expr {$gain(high) - $gain(low)}]]
puts [format "s11_high_db = %.4f" $s11(high)]
puts [format "s11_low_db = %.4f" $s11(low)]
puts [format "s22_high_db = %.4f" $s22(high)]
puts [format "s22_low_db = %.4f" $s22(low)]
puts [format "s12_high_db = %.4f" $s12(high)]
puts [format "s12_low_db = %.4f" $s12(low)]
