# Post of the top bench: transducer gain from the tone's output and source amplitudes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set plot [meas::plot [meas::readraw [file join $::env(SIGNOFF_DIR) top.raw]] "Transient*"]
set time [meas::vec $plot time]

# 100 ns of tone, 50 ns after it starts
set start 3.05e-6
set stop 3.15e-6
set out [meas::tone $time [meas::vec $plot v(rf_out)] 2.44e9 $start $stop]
set source [meas::tone $time [meas::vec $plot v(source)] 2.44e9 $start $stop]

# available power is source^2/(8R), delivered power out^2/(2R), both into 50 ohm
puts [format "gain_high_db = %.4f" [expr {20.0 * log10(2.0 * $out / $source)}]]
